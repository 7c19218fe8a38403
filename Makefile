# Anvek: 3.3 V thick-oxide logic for IHP SG13G2.
#   make          venv, then every view of every cell (GDS, LEF)
#   make test     pytest, then signoff run signoff/anvek.toml, whole
#   make views    (developers) copy build/lef to lef/ for a commit; CI never runs it
# Inner loop:     make CELLS=an_inv_x1 gds lef  and  make signoff-drawn CELLS=an_inv_x1
SHELL := /bin/bash
.DEFAULT_GOAL := all

ALL_CELLS := an_inv_x1 an_tap
CELLS ?= $(ALL_CELLS)
ALL_CORNERS := typ_3p3V_25C typ_3p3V_m40C typ_3p3V_125C slow_3p3V_m40C slow_3p3V_125C
CORNERS ?= $(ALL_CORNERS)

# The kit's ngspice set-up reads $PDK (the machine's is sky130A): design review R2.
export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk

# Python 3.12 for the venv: python3.12 on PATH, else pyenv's (its shim needs a HOME).
PY312 ?= $(firstword $(shell command -v python3.12 2>/dev/null | grep -v shims) \
                     $(wildcard $(or $(PYENV_ROOT),/root/.pyenv)/versions/3.12*/bin/python3.12))
VENV := .venv
PY := $(VENV)/bin/python
STAMP := $(VENV)/.anvek-requirements

# $(call timed,NAME,COMMAND): run COMMAND; with STAGE_TIMES=FILE (set by .ci/run) append NAME|seconds.
timed = t0=$$(date +%s.%N); $(2); rc=$$?; \
	[ -z "$(STAGE_TIMES)" ] || awk -v a=$$t0 -v b=$$(date +%s.%N) 'BEGIN { printf "$(1)|%.1f\n", b - a }' >> "$(STAGE_TIMES)"; exit $$rc

GDS_DEPS := $(shell find anvek -name '*.py' 2>/dev/null) klayout/build_gds.py

.PHONY: all venv gds lef views test pytest check-ties signoff signoff-drawn receiver-1p4V inv-vp clean
all: venv gds lef

venv: $(STAMP)
$(STAMP): requirements.txt
	@test -n "$(PY312)" || { echo "make venv: no Python 3.12 found (set PY312=...)"; exit 1; }
	$(PY312) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	cp requirements.txt $@

# One GDS a cell; it depends only on anvek/ and klayout/build_gds.py (design review R10).
build/gds/%.gds: $(GDS_DEPS) | $(STAMP)
	$(PY) klayout/build_gds.py $* $@

.SECONDEXPANSION:
build/lef/%.lef: build/gds/%.gds cells/$$*/$$*.cdl klayout/write_lef.py | $(STAMP)
	$(PY) klayout/write_lef.py $* build/gds/$*.gds cells/$*/$*.cdl $@

build/lef/anvek_site.lef: klayout/write_lef.py anvek/template.py | $(STAMP)
	$(PY) klayout/write_lef.py --site $@

gds: $(CELLS:%=build/gds/%.gds)
lef: $(CELLS:%=build/lef/%.lef) build/lef/anvek_site.lef

views: lef
	mkdir -p lef
	cp build/lef/*.lef lef/

# Own check of each cell's ring ties, which signoff's lvs does not judge in a cell (signoff/pending).
check-ties: gds
	@$(call timed,tie check,$(PY) klayout/check_ties.py $(CELLS:%=build/gds/%.gds))

pytest: all
	@$(call timed,pytest,$(PY) -m pytest -q -p no:cacheprovider tests)

# signoff's faults run make in copies of the project: they must not inherit this make's flags
# or the stage-time file.
signoff: all
	@$(call timed,signoff run anvek,env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL -u STAGE_TIMES signoff run signoff/anvek.toml)

test: pytest check-ties signoff

# Inner loop (design review R12): the drawn checks only, on what is built.
signoff-drawn: gds lef
	signoff run signoff/anvek.toml --only drc,lvs,lef,abutment,original,pex

build/extracted/%.spice: build/gds/%.gds cells/$$*/$$*.cdl
	signoff extract signoff/anvek.toml $*

# Sizing of an_inv_x1: VP against the NMOS width (docs/template.md).
inv-vp:
	mkdir -p build/char/inv_vp
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit char/benches/inv_vp.sp build/char/inv_vp/
	cd build/char/inv_vp && ngspice -b inv_vp.sp | tee run.out | grep -E '^(vp|wn) ' | paste - -

# Second review, case 1: an_inv_x1 reading a 1.4 V high level (docs/review.md).
receiver-1p4V: build/extracted/an_inv_x1.spice
	mkdir -p build/bicmos/receiver_1p4V
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit bicmos/benches/receiver_1p4V.sp build/bicmos/receiver_1p4V/
	cd build/bicmos/receiver_1p4V && ngspice -b receiver_1p4V.sp | tee run.out | grep -E '^(v\(y\)|-i\(vdd\)|vp|vil|vih) '

clean:
	rm -rf build

# ----------------------------------------------------------------------------------------------
# Template study (design review R5): the two widest cells drawn in the template before N is
# frozen. Not in library Anvek yet (not in ALL_CELLS nor signoff/anvek.toml): klayout/build_study.py
# draws them from their modules into build/study/; signoff/template_study.toml checks them, then
# the own tie check (the template study report).
STUDY_CELLS := an_nor2_x1 an_aoi21_x1
STUDY_DEPS := $(shell find anvek -name '*.py' 2>/dev/null) klayout/build_study.py klayout/build_gds.py

build/study/gds/%.gds: $(STUDY_DEPS) | $(STAMP)
	$(PY) klayout/build_study.py $* $@

build/study/lef/%.lef: build/study/gds/%.gds cells/$$*/$$*.cdl klayout/write_lef.py | $(STAMP)
	$(PY) klayout/write_lef.py $* build/study/gds/$*.gds cells/$*/$*.cdl $@

.PHONY: study study-views
study-views: $(STUDY_CELLS:%=build/study/gds/%.gds) $(STUDY_CELLS:%=build/study/lef/%.lef) \
             build/gds/an_tap.gds build/lef/an_tap.lef build/lef/anvek_site.lef

study: study-views
	signoff run signoff/template_study.toml --only drc,lvs,lef,abutment
	$(PY) klayout/check_ties.py $(STUDY_CELLS:%=build/study/gds/%.gds)
