# Anvek: 3.3 V thick-oxide logic for IHP SG13G2.
SHELL := /bin/bash
.DEFAULT_GOAL := all

ALL_CELLS := an_inv_x1 an_inv_x2 an_inv_x4 an_nand2_x1 an_nor2_x1 an_aoi21_x1 an_buf_x4 an_buf_x16 an_tie an_tap an_fill4 an_fill1
CELLS ?= $(ALL_CELLS)
# cells with no logic: in the Liberty by area alone
PHYSICAL_CELLS := an_tap an_fill4 an_fill1
LOGIC_CELLS := $(filter-out $(PHYSICAL_CELLS),$(ALL_CELLS))
# cells with outputs and no inputs: leakage alone, no transfer curve or delay
TIE_CELLS := an_tie
SWITCHING_CELLS := $(filter-out $(TIE_CELLS),$(LOGIC_CELLS))
# the locked corners; the Verilog's delays come from the typical one
ALL_CORNERS := typ_3p3V_25C typ_3p3V_m40C typ_3p3V_125C slow_3p3V_m40C slow_3p3V_125C slow_3p0V_125C \
               fast_3p6V_m40C
CORNERS ?= $(ALL_CORNERS)
TYPICAL := typ_3p3V_25C
# ngspice processes at a time
JOBS ?= $(shell nproc)

# the kit's ngspice set-up reads $$PDK
export PDK := ihp-sg13g2
ifeq ($(strip $(PDK_ROOT)),)
$(error PDK_ROOT is not set: it must name the folder that holds ihp-sg13g2)
endif
export PDK_ROOT

# python 3.12 from PATH or pyenv
PYENV_DIR := $(or $(PYENV_ROOT),$(patsubst %/libexec/pyenv,%,$(patsubst %/bin/pyenv,%,$(shell readlink -f "$$(command -v pyenv)" 2>/dev/null))))
PY312 ?= $(firstword $(shell command -v python3.12 2>/dev/null | grep -v shims) \
                     $(if $(PYENV_DIR),$(wildcard $(PYENV_DIR)/versions/3.12*/bin/python3.12)))
VENV := .venv
PY := $(VENV)/bin/python
STAMP := $(VENV)/.anvek-requirements

# stage times for .ci/run
timed = start=$$(date +%s.%N); $(2); status=$$?; \
	[ -z "$(STAGE_TIMES)" ] || awk -v start=$$start -v stop=$$(date +%s.%N) 'BEGIN { printf "$(1)|%.1f\n", stop - start }' >> "$(STAGE_TIMES)"; exit $$status

GDS_DEPS := $(shell find anvek -name '*.py' 2>/dev/null) klayout/build_gds.py

.PHONY: all venv gds lef char lib compare views platform block blocks block-report icarus test pytest signoff signoff-bicmos signoff-drawn receiver-1p4V inv-vp buf-size buf-x16-size bicmos-size clean drive vtc datasheet hold bicmos
all: venv gds lef lib blocks vtc datasheet

venv: $(STAMP)
$(STAMP): requirements.txt
	@test -n "$(PY312)" || { echo "make venv: no Python 3.12 on PATH or under PYENV_ROOT (set PY312=...)"; exit 1; }
	$(PY312) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	cp requirements.txt $@

# one GDS a cell
build/gds/%.gds: $(GDS_DEPS) | $(STAMP)
	$(PY) klayout/build_gds.py $* $@

.SECONDEXPANSION:
build/cells/%.lef: build/gds/$$(notdir $$*).gds cells/$$*.cdl klayout/write_lef.py | $(STAMP)
	$(PY) klayout/write_lef.py $(notdir $*) build/gds/$(notdir $*).gds cells/$*.cdl $@

build/lib/anvek_site.lef: klayout/write_lef.py anvek/template.py anvek/geom.py anvek/rules.py | $(STAMP)
	$(PY) klayout/write_lef.py --site $@

gds: $(CELLS:%=build/gds/%.gds)
lef: $(foreach c,$(CELLS),build/cells/$(c)/$(c).lef) build/lib/anvek_site.lef

build/extracted/%.spice: build/gds/%.gds cells/$$*/$$*.cdl
	signoff extract signoff/anvek.toml $*

# characterisation: one ngspice process a (cell, arc, corner), JOBS at a time; the Liberty takes
# every logic cell at every corner, `make char` the chosen CELLS and CORNERS (always run)
CHAR_DEPS := char/characterise.py char/cells.py char/corners.py char/ngspice.py $(wildcard char/benches/*.sp.j2) \
             signoff/anvek.limits.toml
CHAR_RESULTS := $(foreach c,$(LOGIC_CELLS),$(foreach k,$(ALL_CORNERS),build/char/$(c)/$(k).json))
$(CHAR_RESULTS) &: $(LOGIC_CELLS:%=build/extracted/%.spice) $(foreach c,$(LOGIC_CELLS),cells/$(c)/$(c).toml) \
                   $(CHAR_DEPS) | $(STAMP)
	@$(call timed,characterisation,$(PY) -m char.characterise --jobs $(JOBS) --cells $(LOGIC_CELLS) --corners $(ALL_CORNERS))

CHAR_CELLS := $(filter-out $(PHYSICAL_CELLS),$(CELLS))
char: $(CHAR_CELLS:%=build/extracted/%.spice) | $(STAMP)
	$(PY) -m char.characterise --jobs $(JOBS) --cells $(CHAR_CELLS) --corners $(CORNERS)

# Liberty a corner, Verilog a cell
LIBERTY_DEPS := char/liberty.py char/cells.py char/characterise.py char/corners.py char/templates/liberty.lib.j2 \
                $(foreach c,$(ALL_CELLS),cells/$(c)/$(c).toml) $(foreach c,$(ALL_CELLS),build/cells/$(c)/$(c).lef)
build/lib/anvek_%.lib: $$(foreach c,$$(LOGIC_CELLS),build/char/$$(c)/$$*.json) $(LIBERTY_DEPS) | $(STAMP)
	$(PY) -m char.liberty --cells $(ALL_CELLS) --corner $* --out $@

VERILOG_DEPS := char/verilog.py char/cells.py char/liberty.py char/templates/verilog.v.j2
build/cells/%.v: build/lib/anvek_$(TYPICAL).lib cells/$$*.toml $(VERILOG_DEPS) | $(STAMP)
	$(PY) -m char.verilog $(notdir $*) --lib build/lib/anvek_$(TYPICAL).lib --out $@

lib: $(ALL_CORNERS:%=build/lib/anvek_%.lib) $(foreach c,$(CELLS),build/cells/$(c)/$(c).v)

# transfer curves (the code of the vtc_CELL benches) and delay against load, every logic cell and corner
VTC_DEPS := char/transfer.py char/vtc.py char/characterise.py char/cells.py char/corners.py char/ngspice.py \
            char/benches/vtc.sp.j2 signoff/anvek.limits.toml
VTC_RESULTS := $(foreach c,$(SWITCHING_CELLS),$(foreach k,$(ALL_CORNERS),build/vtc/$(c)/$(k).json))
$(VTC_RESULTS) &: $(SWITCHING_CELLS:%=build/extracted/%.spice) $(foreach c,$(SWITCHING_CELLS),cells/$(c)/$(c).toml) \
                  $(VTC_DEPS) | $(STAMP)
	@$(call timed,transfer curves,$(PY) -m char.transfer sweep --jobs $(JOBS) --cells $(SWITCHING_CELLS) --corners $(ALL_CORNERS) --out build/vtc)

LOAD_RESULTS := $(foreach c,$(SWITCHING_CELLS),$(foreach k,$(ALL_CORNERS),build/vtc/$(c)/$(k).load.json))
$(LOAD_RESULTS) &: $(CHAR_RESULTS) char/load_sweep.py char/benches/arc.sp.j2 | $(STAMP)
	@$(call timed,delay against load,$(PY) -m char.load_sweep --jobs $(JOBS) --cells $(SWITCHING_CELLS) --corners $(ALL_CORNERS) --out build/vtc)

vtc: $(VTC_RESULTS) $(LOAD_RESULTS)

# the datasheet, from the Liberty files and the sweeps; make views copies it to doc/
build/datasheet/datasheet.md: $(VTC_RESULTS) $(LOAD_RESULTS) $(ALL_CORNERS:%=build/lib/anvek_%.lib) \
                              char/datasheet.py char/templates/datasheet.md.j2 char/compare.py char/cells.py \
                              char/corners.py char/vtc.py signoff/anvek.limits.toml \
                              $(foreach c,$(ALL_CELLS),cells/$(c)/$(c).toml) | $(STAMP)
	@$(call timed,datasheet,$(PY) -m char.datasheet --out build/datasheet)

datasheet: build/datasheet/datasheet.md

# the BiCMOS drivers against an_buf_x16 on their schematics; make views copies the table to doc/
BICMOS_DEPS := bicmos/table.py bicmos/path.py bicmos/spice.py bicmos/soa.py char/ngspice.py $(wildcard bicmos/*.cdl) \
               cells/an_buf_x16/an_buf_x16.cdl cells/an_inv_x1/an_inv_x1.cdl signoff/bicmos.limits.toml
build/bicmos/table.md build/bicmos/table.json &: $(BICMOS_DEPS) | $(STAMP)
	@$(call timed,bicmos table,$(PY) -m bicmos.table --out build/bicmos --jobs $(JOBS))

bicmos: build/bicmos/table.md

# the comparison with the kit's cells, from the committed Liberty files (developers)
compare: | $(STAMP)
	$(PY) -m char.compare --out reports/compare_kit.md

# copy built views (developers)
views: lef lib datasheet bicmos
	for c in $(CELLS); do cp build/cells/$$c/$$c.lef build/cells/$$c/$$c.v cells/$$c/; done
	mkdir -p lib && cp build/lib/anvek_site.lef $(ALL_CORNERS:%=build/lib/anvek_%.lib) lib/
	cp build/datasheet/datasheet.md doc/datasheet.md
	cp build/bicmos/table.md doc/bicmos_table.md

pytest: all bicmos
	@$(call timed,pytest,$(PY) -m pytest -q -p no:cacheprovider tests)

# fault copies without make's flags
signoff: all
	@$(call timed,signoff run anvek,env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL -u STAGE_TIMES signoff run signoff/anvek.toml)

# the BiCMOS blocks; its benches are the project's own commands in .venv
signoff-bicmos: | $(STAMP)
	@$(call timed,signoff run bicmos,env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL -u STAGE_TIMES signoff run signoff/bicmos.toml)

test: pytest signoff signoff-bicmos

# drawn checks only
signoff-drawn: gds lef
	signoff run signoff/anvek.toml --only drc,lvs,lef,abutment,original,pex

# inverter VP against NMOS width
inv-vp: | $(STAMP)
	$(PY) -m char.ngspice build/char/inv_vp char/benches/inv_vp.sp 'vp|wn'

# buffer first-stage width
buf-size: | $(STAMP)
	$(PY) -m char.ngspice build/char/buf_x4_size char/benches/buf_x4_size.sp 'size'

buf-x16-size: | $(STAMP)
	$(PY) -m char.ngspice build/char/buf_x16_size char/benches/buf_x16_size.sp 'size'

# inverter as BiCMOS receiver
receiver-1p4V: build/extracted/an_inv_x1.spice | $(STAMP)
	$(PY) -m char.ngspice build/bicmos/receiver_1p4V bicmos/benches/receiver_1p4V.sp 'v\(y\)|-?i\(vdd\)|vp|vil|vih'

# BiCMOS device sizes against delay and SOA figures, two ngspice processes at a time (developers)
bicmos-size: | $(STAMP)
	$(PY) -m bicmos.size --out build/bicmos/size.md --runs build/bicmos/size

# the tie cell's outputs under load at every corner, as the hold_an_tie bench runs them (developers)
hold: build/extracted/an_tie.spice | $(STAMP)
	$(PY) -m char.hold sweep --corners $(ALL_CORNERS) --out build/hold

# drive table
DRIVE_CELLS ?= $(LOGIC_CELLS)
drive: $(foreach c,$(DRIVE_CELLS),build/extracted/$(c).spice) build/extracted/an_inv_x1.spice | $(STAMP)
	$(PY) -m char.drive $(DRIVE_CELLS) --out build/drive/table.md

clean:
	rm -rf build

# routed blocks: block/NAME/ holds a design (RTL, config.mk, constraint), DESIGN the one that
# `make block`, `make icarus` take; `all` routes every design
DESIGN ?= comparator
BLOCK_DESIGNS := $(DESIGN) $(filter-out $(DESIGN) platform,$(patsubst block/%/config.mk,%,$(wildcard block/*/config.mk)))
design_setting = $(or $(shell sed -n 's/^export $(2) *= *//p' block/$(1)/config.mk 2>/dev/null),$(error block/$(1)/config.mk gives no $(2)))
block_final = $(foreach x,odb gds v spef sdc,build/block/$(1)/6_final.$(x))

# the platform from the committed views and the cells' GDS, so the flow waits for no characterisation
PLATFORM_VIEWS := $(foreach c,$(ALL_CELLS),cells/$(c)/$(c).lef build/gds/$(c).gds) lib/anvek_site.lef \
                  $(ALL_CORNERS:%=lib/anvek_%.lib)
build/platform/config.mk: block/platform/config.mk $(wildcard block/platform/*.tcl) $(PLATFORM_VIEWS)
	@test -n "$(FLOW_HOME)" -a -d "$(FLOW_HOME)/platforms/ihp-sg13g2" || { echo "FLOW_HOME must name OpenROAD-flow-scripts' flow folder"; exit 1; }
	rm -rf build/platform && mkdir -p build/platform/lef build/platform/lib build/platform/gds
	cp block/platform/*.tcl build/platform/
	cp $(FLOW_HOME)/platforms/ihp-sg13g2/setRC.tcl build/platform/
	cp $(filter %.lef,$(PLATFORM_VIEWS)) build/platform/lef/
	cp $(filter %.lib,$(PLATFORM_VIEWS)) build/platform/lib/
	cp $(filter %.gds,$(PLATFORM_VIEWS)) build/platform/gds/
	cp block/platform/config.mk $@

# OpenROAD-flow-scripts ($(FLOW_HOME)) on one design, its work under build/block/NAME/work
orfs = env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL $(MAKE) --no-print-directory -C $(FLOW_HOME) \
       DESIGN_CONFIG=$(abspath block/$(1)/config.mk) PLATFORM_DIR=$(abspath build/platform) \
       PRE_FLOORPLAN_TCL=$(abspath block/dont_touch.tcl) WORK_HOME=$(abspath build/block/$(1)/work) NUM_CORES=$(JOBS)
block_results = build/block/$(1)/work/results/anvek/$(call design_setting,$(1),DESIGN_NICKNAME)/base
block_reports = build/block/$(1)/work/reports/anvek/$(call design_setting,$(1),DESIGN_NICKNAME)/base
build/block/%/6_final.odb build/block/%/6_final.gds build/block/%/6_final.v build/block/%/6_final.spef \
build/block/%/6_final.sdc: block/%/config.mk $$(wildcard block/$$*/*) build/platform/config.mk block/dont_touch.tcl \
                           block/route_drc.py block/antennas.tcl block/antennas.py | $(STAMP)
	rm -rf build/block/$*/work && mkdir -p build/block/$*/work
	@$(call timed,block flow $*,$(call orfs,$*) > build/block/$*/work/flow.log 2>&1 || { tail -30 build/block/$*/work/flow.log; exit 1; })
	$(PY) block/route_drc.py $(call block_reports,$*)/5_route_drc.rpt
	ODB=$(call block_results,$*)/6_final.odb openroad -no_init -no_splash -exit -threads 1 block/antennas.tcl \
	  > build/block/$*/antennas.log 2>&1 \
	  < /dev/null || { cat build/block/$*/antennas.log; exit 1; }
	$(PY) block/antennas.py build/block/$*/antennas.log
	for x in odb gds v spef sdc; do cp $(call block_results,$*)/6_final.$$x build/block/$*/; done

platform: build/platform/config.mk
block: $(call block_final,$(DESIGN))
blocks: $(foreach d,$(BLOCK_DESIGNS),$(call block_final,$(d)))

# every design's figures (developers)
block-report: $(foreach d,$(BLOCK_DESIGNS),$(call block_final,$(d))) | $(STAMP)
	$(PY) block/report.py --out reports/block.md

# a routed block against its RTL in Icarus over every input vector, with the SDF that OpenSTA writes
# from the typical Liberty and the routed parasitics (developers; tests/test_icarus.py runs it in CI)
build/block/%/6_final.sdf: build/block/%/6_final.v block/sdf.tcl lib/anvek_$(TYPICAL).lib
	BLOCK=build/block/$* TOP=$(call design_setting,$*,DESIGN_NAME) LIBERTY=lib/anvek_$(TYPICAL).lib SDF=$@ \
	  sta -no_init -no_splash -exit block/sdf.tcl

icarus: build/block/$(DESIGN)/6_final.sdf | $(STAMP)
	$(PY) block/icarus.py --design $(DESIGN)
