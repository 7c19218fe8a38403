Review table
============

One row for each finding of *Design review of the plan (architecture.md)*: R1-R12 from its first
round, R13-R20 from its second, R21-R24 from its third, R25-R28 from its fourth. R29-R34 were
found while the rest of the first release's row cells were drawn and characterised, and R35-R38
while the BiCMOS study was built, and R39 after it. The last row is case 1 of the project's second
review, a case found by reading the plan and checked by the shortest simulation that shows it.

Severity: the first round marks each finding by the kind of failure it hunted, O (ordinary
operation), L (limits, errors and mode changes) or B (budgets); serious or minor beside the kind
is this table's reading of it: serious where CI or a check of signoff would fail, CI would pass
its time limit, a device would pass its limits, a cell would read a wrong level or every view
would be redone; minor where none of that follows. The second round gives serious or minor
itself, the third medium or low, and the fourth serious or low. R29-R39 and the project's second
review give none, so their rows carry this table's reading.

"The last signoff run" is the ``signoff run signoff/anvek.toml`` of ``.ci/run`` on a clean clone of
commit 42e0253, on 8 cores with an empty HOME and ``PDK=sky130A``, ending 2026-12-20 13:18 UTC
after 9 min 41 s with exit 0. Its library holds all twelve row cells of the first release, with a
Liberty file at each of the seven locked corners, the routed comparator, the ``vtc_CELL`` benches
of the eight logic cells and the ``hold_an_tie`` bench. Its verdict is ``SIGNOFF PASS anvek: 15
passed``, and its pytest passed 980 tests and xfailed the two listed misses (R15, R34). A stage is
one of the plan's order of work (*Anvek: architecture*, section 16); stage 2 is the central cells,
the AOI21 swap faults, one folder a cell and this table; stage 3 their characterisation and
Liberty. "The last BiCMOS signoff run" is the ``signoff run signoff/bicmos.toml`` of ``.ci/run`` on
a clean clone of commit 9d77059, on 2 cores (``taskset -c 0,1``) with an empty HOME, ending
2026-12-20 17:42 UTC with exit 0. Its verdict is ``SIGNOFF OPEN bicmos``: every row holds on the
schematic but the totem pole's four, and the layout checks are open, all on ``signoff/pending``.
Its figures equal those that ``doc/bicmos.md`` gives from the run at a5c52f4.

.. list-table::
   :header-rows: 1
   :widths: 7 23 9 31 30

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run
   * - R1
     - The build wrote over the committed LEF, Liberty and Verilog, so "committed equals
       rebuilt" compared a file with itself.
     - O, L, B; serious
     - Views are built under ``build/`` only (``build/cells/CELL/CELL.lef``,
       ``build/lib/anvek_site.lef``). ``make views`` (developers, never CI) copies them to
       ``cells/CELL/`` and ``lib/``; signoff reads the committed copies, and two ``[[rebuilt]]``
       entries compare ``cells/*/*.lef`` with ``build/cells/*/*.lef`` and ``lib/*.lef`` with
       ``build/lib/*.lef``; two more compare ``lib/*.lib`` with ``build/lib/*.lib`` and
       ``cells/*/*.v`` with ``build/cells/*/*.v``. The Verilog is generated from each cell's
       function source and the built typical Liberty, never from the committed Verilog.
     - signoff's rebuilt check, last signoff run: pass, 32 of 32 items (the twelve cells'
       LEF, ``anvek_site.lef``, the seven Liberty files and the twelve Verilog files).
   * - R2
     - ngspice could not load the MOS models in CI: the kit's ``.spiceinit`` reads ``$PDK``,
       which is ``sky130A`` there, and an empty HOME reads no ``~/.spiceinit``.
     - L; serious
     - The Makefile exports ``PDK=ihp-sg13g2``. ``char/ngspice.py`` copies the kit's
       ``.spiceinit`` into each run folder with ``set num_threads=1`` added (the kit's set-up
       alone ran two threads a process), sets ``PDK=ihp-sg13g2`` in the run's environment, and
       raises on an OSDI or model error line or a run past its bound.
     - ``tests/test_ngspice_setup.py``: ``test_hv_nmos_loads_with_machine_pdk_and_empty_home``
       (one ``sg13_hv_nmos`` operating point under ``PDK=sky130A`` and an empty HOME),
       ``test_run_without_the_kit_models_raises``, ``test_missing_kit_root_raises``,
       ``test_run_folder_gives_one_thread`` (threads counted while a run goes) against
       ``test_kit_setup_alone_runs_more_threads``.
   * - R3
     - Ring Cont and Metal1 crossed the cells' sides, which signoff's lef check refuses.
     - L; serious
     - ``anvek/generators/frame.py`` draws the ring bars as bare Activ, with contacts only under
       the rails at the middle of each site; only Activ, pSD, NWell and ThickGateOx cross a side;
       other Cont and Metal1 stay 0.09 inside.
     - ``tests/test_template.py::test_sides`` on every cell of library Anvek; signoff's lef
       check, last signoff run: pass, 36 of 36 items, for all twelve cells.
       Every tie within LU.d1 of a Cont: ``doc/template.md`` gives 3.2 um at most from the drawn
       figures; signoff's drc runs the kit's maximal rule deck, whose report of that run lists
       LU.a, LU.c, LU.c1, LU.d and LU.d1 (LU.b in its first deck) with no violation.
   * - R4
     - Pin crossings were half a track off Metal2, and the stock ``make_tracks.tcl`` swaps the
       Metal1 and Metal2 pitches.
     - O; serious
     - Pins cover x = 0.48 k with Metal1 at least 0.21 wide there, at two tracks y = 0.42 j or
       more. The project's own ``block/platform/make_tracks.tcl`` makes Metal1 tracks at 0.42 and
       Metal2 at 0.48, offset 0; the core starts at (4.80, 6.72), on the 0.48 and 0.42 grids.
     - ``tests/test_template.py::test_pins_reach_a_via`` on every cell of library Anvek.
       ``make block`` routed every pin of the comparator and of ``alu4``, and signoff's routed
       check passed the comparator's DRC and LVS in the last signoff run.
   * - R5
     - The height was sized on the inverter alone; a wider stack needing N = 17 later redoes
       every view.
     - B; serious
     - N = 16 was frozen only after the template study drew ``an_nor2_x1`` (9 sites) and
       ``an_aoi21_x1`` (12 sites), folded, with poly contacts and Metal1 wiring, with no change
       of the template. The folded 12-site ``an_aoi21_x1`` is replaced by the unfolded 8-site
       cell of library Anvek drawn at stage 2, and the folded ``an_nor2_x1`` by an unfolded
       6-site cell (R33); the study's build is retired.
     - ``make study``, 2026-12-19, commit d2d3573 (``reports/template_study.md``): drc, lvs, lef
       and abutment pass for both study cells and ``an_tap``. The unfolded 8-site
       ``an_aoi21_x1`` and 6-site ``an_nor2_x1``: drc, lvs, lef, abutment and their area goals
       (25.80 um2 against 25.81, 19.35 against 19.36) pass in the last signoff run, with N = 16
       unchanged.
   * - R6
     - ORFS ``remove_buffers``, ``repair_design`` and ``repair_timing`` remove or resize the
       "every cell" wrapper's cells, Yosys drops an unloaded tie, and routed fails.
     - O; serious
     - The wrapper ``block/comparator/comparator_top.sv`` places what synthesis and repair do not
       choose: ``an_buf_x4`` and ``an_buf_x16`` on GT, ``an_inv_x2`` and ``an_inv_x4`` on EQ,
       ``an_nor2_x1`` on LT with its other input held by the LO of an ``an_tie``, one
       ``an_tap`` and one ``an_fill1``, each ``(* keep *)`` and named in the design's
       ``DONT_TOUCH``. ``block/dont_touch.tcl``, the flow's ``PRE_FLOORPLAN_TCL``, ties their
       supplies (the flow's later global connections skip an instance it may not touch) and
       sets ``set_dont_touch``; ``block/README.md`` lists them.
     - signoff's routed check, last signoff run: the block uses every row cell as now drawn
       (``uses/CELL``, 12 items), and its LVS (182 devices) and DRC pass.
   * - R7
     - An AOI21 arc was characterised at its fastest side state; signoff's arcs check takes the
       slowest state the ``when`` allows.
     - O; serious
     - Every side state that lets an input switch the output is simulated; each gets its own
       ``when`` arc with its ``sdf_cond``, and a default arc keeps the greatest value of every
       table entry over the states (``char/liberty.py``, ``doc/characterisation.md``). The
       transfer curves sweep every side state too, and each bench ``vtc_CELL`` prints the
       margins of every state (R21).
     - signoff's arcs check, last signoff run: pass at all seven corners (740 items for the
       eight logic cells), with B1 of ``an_aoi21_x1`` in each of its three states and its
       default.
       ``tests/test_char.py``: ``test_slowest_side_state_in_both_orders``,
       ``test_when_arcs_and_their_default``, and ``tests/test_char_figures.py``'s default-arc
       tests, which catch the fault ``aoi21_fastest_state`` (the default arc at the fastest
       state); signoff's arcs check passed that fault in a run of 2026-12-19. At the typical
       corner, 0.25 ns and 30.1 fF, B1's
       output rise takes 272 ps with A1 A2 = 00 and 348 ps with 01 (``make lib``, commit
       ceb6bb1).
   * - R8
     - No BiCMOS supply kept every npn13G2 inside the kit's limits (BVCEO 1.4 V, BVEBO 1.0 V)
       and still gave the totem pole a swing.
     - L, O; serious
     - VDDB at 1.08 to 1.32 V, as the locked corners hold it; the upper base discharges to the
       output; the totem pole's swing row is measured and listed unmet; the full-swing block and
       a full-swing NAND2 carry the table; supply ramps, DC loads and transients at every corner;
       ``levels`` and a Verilog model for each block (``doc/bicmos.md``).
     - The last BiCMOS signoff run: every HBT of the three blocks keeps |VCE| under
       1.4 V, reverse VBE under 1.0 V and |VBC| under 3.8 V at all five corners on the schematic,
       with no SOA warning from ngspice. The totem pole's swing, vector and delay rows fail and
       are listed (``bicmos:spec:bicmos_totem_*/schematic``).
   * - R9
     - A failing test kept in the suite stops ``make test`` before ``signoff run``. The review's
       second point, that the lock refuses new ``miss:`` rows, does not hold (a run of
       ``signoff lock`` accepted one).
     - L; serious
     - ``tests/conftest.py`` takes the hooks of ``tests/misses.py``: exactly the tests named by
       ``miss:`` rows of ``signoff/pending`` are marked ``xfail(strict=True)``; the pytest header
       and ``.ci/run`` print the list.
     - ``tests/test_misses.py``: ``test_listed_failures_xfail``,
       ``test_listed_test_that_passes_fails_the_run``, ``test_function_name_marks_every_case``,
       ``test_listed_name_with_no_test_fails_the_run``, ``test_unlisted_failure_fails_the_run``,
       ``test_pattern_row_alone``, ``test_unreadable_list_fails_the_run``.
   * - R10
     - Faults without a narrow build: with none, LVS sees the clean GDS; with ``make``, each
       copy reruns everything, about 15 minutes a fault.
     - B; serious
     - ``build/gds/CELL.gds`` depends only on ``anvek/`` and ``klayout/build_gds.py``
       (``GDS_DEPS`` in the Makefile); each ``[[fault]]`` builds one GDS
       (``make build/gds/an_inv_x1.gds``).
     - signoff's faults check, last signoff run: 5 of 5 caught: ``thin_gate`` and
       ``ring_contacts`` by ``lvs:an_inv_x1``, ``aoi21_swap_layout`` (build
       ``make build/gds/an_aoi21_x1.gds``) by ``lvs:an_aoi21_x1``, ``aoi21_swap_verilog`` (no
       build) by logic, ``aoi21_fastest_state`` (no build) by ``tests/test_char_figures.py``.
       Each fault's time is in ``reports/ci_times.md``.
   * - R11
     - About 3,500 ngspice processes of about 1 s: 8 minutes on 8 cores, 30-40 on 2, past the
       60-minute CI limit; never measured on 2 cores.
     - B; serious
     - One ngspice process per (cell, arc, corner) looping its grid in ``.control``; a 2-core run
       (``taskset -c 0,1``) measured at each stage that adds cells or corners.
     - ``reports/ci_times.md``: ``.ci/run`` of commit 42e0253 on 8 cores and under ``taskset
       -c 0,1``: 581 s and 1268 s whole. Characterisation runs one ngspice process a (cell, arc,
       corner), 98 for the eight cells with inputs at seven corners, plus the maximum-load search
       and leakage: 1327 process seconds, 257 s on 8 cores and 686 s on 2 in those runs; the
       transfer curves (91 processes) and the delay against load (98) add 149 s on 2 cores.
   * - R12
     - A change to one cell's layout waited for five-corner characterisation and the block.
     - B; minor
     - ``make CELLS=... gds lef`` and ``make signoff-drawn`` (``signoff run ... --only
       drc,lvs,lef,abutment,original,pex``).
     - no test: ``make -n CELLS=an_inv_x1 gds lef`` (dry run, 2026-12-19) names only
       ``an_inv_x1``'s GDS and LEF and the site LEF. ``make char CELLS=an_nand2_x1
       CORNERS=typ_3p3V_25C`` characterises that cell at that corner alone.
   * - R13
     - Two area bounds summed the NMOS rows at the PMOS gate length: ``an_inv_x4`` needs
       4.34 um of its 9 sites' 4.32, ``an_buf_x16`` 17.62 of 36 sites' 17.28.
     - serious
     - NMOS rows use fewer, wider fingers (up to 1.00): ``an_inv_x4`` NMOS 3 x 0.87,
       ``an_buf_x16`` output NMOS 11 x 0.95 and first stage 3 x 0.95, 14 fingers in the row; the
       bounds stand. The sizing check follows (R29).
     - signoff's goals check, last signoff run: ``an_inv_x4`` 29.03 um2 against 29.04 and
       ``an_buf_x16`` 116.12 against 116.13 pass, as do the other ten cells' bounds, among them
       ``an_buf_x4`` (11 sites; output stage four ``an_inv_x1`` fingers, NMOS 4 x 0.65 on one
       Activ with the first stage) 35.48 against 35.49 and ``an_aoi21_x1`` 25.805 against 25.81
       (8 sites with B1's NMOS stepped to 0.65, R21). ``tests/test_cells.py`` holds the widths
       and every built cell's area under its bound.
   * - R14
     - The CI budget held only on 8 cores: on 2, characterisation takes about 32 minutes and
       the whole run at least 69, past 60.
     - serious
     - The 2-core run is the gate: at most 50 minutes, a budget for each stage in
       ``reports/ci_times.md``; a cell, corner or grid point is added only where the 2-core
       figure leaves room.
     - ``reports/ci_times.md`` (commit 42e0253, twelve cells, seven corners): 1268 s whole under
       ``taskset -c 0,1``, against 3000 s, with a build stage of 890 s of its 1200
       (characterisation 686 s, the two block flows 67 and 64 s beside it) and a 2-core budget
       for each stage beside it. The projection made before the last five cells were drawn, a
       build stage of about 790 s, was 100 s short: the x2 and x4 inverters' arcs cost twice what
       it assumed.
   * - R15
     - The Icarus run of the routed netlist would not apply the Liberty delays (empty typical
       SDF value, ``when`` arcs without ``sdf_cond``, dropped edge-sensitive ``ifnone``), and
       nothing showed it.
     - serious
     - ``sdf_cond`` on every ``when`` arc and plain ``if`` and ``ifnone`` paths in the Verilog
       (``char/verilog.py``). ``block/icarus.py`` runs Icarus with ``-gspecify -ginterconnect
       -Tmax`` on the SDF that OpenSTA writes (``block/sdf.tcl``), and fails on "sorry", an "SDF
       ERROR", an IOPATH not applied, an output that reads X, a vector unequal to the RTL, or a
       simulator that does not start. Icarus 13 applies no SDF COND: it drops each of the 15
       COND IOPATHs (``vvp -sdf-warn`` says so), and the IOPATH of the same pins without COND,
       the default arc's slowest values, runs in every state; so the check fails (a listed
       miss), and a test holds each dropped COND to an IOPATH without COND that is no faster.
     - ``tests/test_char_figures.py``: ``test_each_verilog_delay_is_its_table_entry`` matches each
       ``if`` condition to exactly one ``sdf_cond``, ``test_when_arcs_have_a_default_path``.
       ``tests/test_icarus.py``: 256 of 256 vectors equal; a planted 7 ns IOPATH delays EQ to
       7.75 ns (0.93 ns with the real SDF); the RTL with EQ inverted, a missing SDF, an IOPATH on
       a missing pin or instance, an undriven net and a failing simulator each fail;
       ``test_routed_block_equals_rtl`` fails on the unapplied CONDs
       (``miss:tests/test_icarus.py::test_routed_block_equals_rtl``).
   * - R16
     - Stage 2 asked for logic and a Verilog-swap fault before the Liberty exists. The part about
       logic does not hold: logic needs the Verilog alone.
     - minor
     - None needed for logic: stage 2 kept logic and both swap entries. The ``specify`` delays
       came with stage 3 (R15, R17).
     - signoff's logic check, last signoff run: pass for the nine cells with an output at all
       seven corners (the tap and fills have no output, so no logic): 141 of 141 items. AOI21 swap faults,
       A1 and B1 exchanged in the layout and in the Verilog: caught by lvs and by logic in the
       same run.
   * - R17
     - Liberty functions were taken from the Verilog, which is generated from the Liberty: the
       make cycle of R1 again.
     - minor
     - One function source per cell, ``cells/CELL/CELL.toml``, gives the Liberty ``function``,
       the Verilog's ``assign``, the arcs that are characterised and the drive table's cells
       (``char/cells.py``).
     - ``tests/test_char.py``: ``test_aoi21_function_and_arcs`` and the garbled-source cases;
       signoff's logic and liberty checks, last signoff run: pass (the Liberty's
       functions agree with the Verilog and the transistors).
   * - R18
     - A Metal1 strap inside a device window of unfolded ``an_aoi21_x1`` or ``an_nand2_x1``
       limits PMOS fingers to 1.80, below the x1 rule's 1.84.
     - minor
     - The x1 rule allows PMOS 1.80 where a Metal1 strap crosses the window (*Anvek:
       architecture*, section 6). The template study measured the limit: a strip over a PMOS
       needs 0.38 between the PMOS Activ and the VDD rail (``reports/template_study.md``).
     - The unfolded cells need no strap above a PMOS: their crossings run on Metal1 over a gate
       inside an Activ (``doc/cells.md``), so every PMOS finger keeps 1.84.
       ``tests/test_cells.py`` reads each cell's CDL and holds the x1 widths (NMOS at least 0.65,
       PMOS at least 1.84, series devices one finger no wider than the window); lvs in the
       last signoff run matches the layouts to those CDL.
   * - R19
     - Antenna areas in the LEF let OpenROAD check antennas, not repair them: Anvek has no CORE
       ANTENNACELL, and signoff checks no antennas.
     - minor
     - Repair is not claimed. ``klayout/write_lef.py`` gives each input its ANTENNAGATEAREA and
       each output its ANTENNADIFFAREA from the drawn layout; ``make block`` runs OpenROAD's
       ``check_antennas`` on the routed block and fails when it reports a violation
       (``block/antennas.py``); an antenna diode cell is a later cell.
     - ``tests/test_write_lef.py`` (each kind against a hand calculation from the drawn gates
       and drains), ``tests/test_block.py`` (one violation fails, a missing count fails);
       ``make block`` in the ``.ci/run`` of the last signoff run: no net and no pin violation in
       the comparator or ``alu4``.
   * - R20
     - ``an_fill1`` could go unused in the block when every gap is a multiple of four sites, and
       "every row cell" fails in routed.
     - minor
     - The wrapper places one ``an_fill1`` (and one ``an_tap``) with ``(* keep *)`` and
       ``set_dont_touch``.
     - signoff's routed check, last signoff run: ``uses/an_fill1`` and
       ``uses/an_fill4`` pass.
   * - R21
     - The margin rows, fractions of VDD, do not carry over to a 3.6 V corner: VIL follows the
       threshold, not VDD. B1 of ``an_aoi21_x1`` with A1 = 0, A2 = 1 (two PMOS of 1.84 in
       series against B1's NMOS of 1.00) falls under 0.30 at 3.6 V.
     - medium
     - B1's NMOS goes to the x1 floor of 0.65 (a stepped Activ in the Y region,
       ``doc/cells.md``), at the cost of B1's fall delay. The 3.6 V corner is now locked
       (fast_3p6V_m40C, ``mos_ff`` at -40 C), so every ``vtc_CELL`` bench runs there in
       signoff and the 3.6 V look-ahead (``make vtc-3p6V``) is gone.
     - signoff's spec check, last signoff run: the sixteen margin rows of the eight logic cells
       pass at every corner, fast_3p6V_m40C included; the least NML/VDD of the library is 0.316,
       there, at A1 of ``an_aoi21_x1`` with A2 = 1, B1 = 0 (``doc/datasheet.md``). Before the resizing, B1 NMOS 1.00:
       ``signoff sim signoff/anvek.toml vtc_an_aoi21_x1 --at vdd=3.6``, 2026-12-20, on the
       bench code that commit dcff94e holds, gave 0.297 at typ_3p3V_m40C and 0.291 at
       slow_3p3V_m40C, both at B1 with A1 = 0, A2 = 1. The cost: B1's fall into four
       ``an_inv_x1`` went from 117.1 ps (0.79 of the inverter's) to 158.8 ps (1.07), its rise
       from 243.0 to 239.4 ps (``doc/cells.md``, ``make drive`` on commits 3b4d1a5 and
       ceb6bb1).
   * - R22
     - "Not monotonic is an error" refused healthy curves: gate-induced drain leakage makes
       real curves reverse by up to about 2e-12 V near the rails.
     - low
     - ``char/vtc.py`` allows 1 uV against the running extreme (``MONOTONIC_TOLERANCE_V``), so
       many small reversals that add up past it still fail.
     - ``tests/test_vtc.py``: ``test_real_curves_with_leakage_reversals`` on two swept curves
       kept in ``tests/cases/vtc/`` (``an_inv_x1`` tt -40 C, 49 rises of at most 1.7e-12 V;
       ``an_buf_x4`` ss -40 C, 462 falls of at most 2.8e-16 V), each passing and each failing
       with one point moved 1.1 uV; ``test_single_reversal`` at 0.9 and 1.1 uV in both senses;
       ``test_small_rises_that_add_up``.
   * - R23
     - The committed datasheet was to be rewritten by ``make`` and compared with nothing.
     - low
     - ``make datasheet`` writes ``build/datasheet/``; ``make views`` (developers) copies
       ``datasheet.md`` to ``doc/``.
     - ``tests/test_datasheet.py``: the committed ``doc/datasheet.md`` against the built one,
       every number within 1 % and the text equal, its run line aside; a number 1.1 % off, a
       changed word and an extra line each fail.
   * - R24
     - matplotlib was not in the venv, so the plots stop ``make``.
     - low
     - ``matplotlib==3.11.2`` in ``requirements.txt``; ``char/datasheet.py`` selects the Agg
       back end before pyplot loads.
     - ``.ci/run`` on a clean clone, last signoff run's commit: ``make`` wrote the datasheet
       and sixteen plots, and ``tests/test_datasheet.py`` found a PNG for each logic cell.
   * - R25
     - The BiCMOS front end's PMOS was to sit in the row cells' NWell at VDD while its sources
       are at VDDB: a 1.84/0.40 ``sg13_hv_pmos`` with its source at 1.08 V gives 11.5 uA at
       ss -40 C with its well at VDDB and 0.29 pA with its well at 3.3 V.
     - serious
     - Every PMOS of a block sits in an NWell tied to VDDB, and a block has a VDD pin only where
       a stage runs on VDD. The BiCMOS corners pair their input supply with the row cells'
       corner of the same process (3.0 V slow, 3.6 V fast) and take the pad library's names.
     - The corners: ``signoff lock``, pass. The schematics: every PMOS body of the three blocks
       is VDDB and none has a VDD pin (``bicmos/BLOCK.cdl``). The NWell itself comes with the
       layout (``bicmos:drc``, ``bicmos:lvs`` in ``signoff/pending``).
   * - R26
     - The delay row cannot see the upper HBT's base-discharge device removed: with its base
       left at VDDB that HBT conducts only once the output falls below VDDB - VBE, past the
       50 % point at every corner but ff 125 C.
     - serious
     - The planted fault removes the lower HBT's discharge device, whose HBT then sinks current
       through the output's rise. The upper device removed is a second case, listed as a miss
       unless a row catches it.
     - ``bicmos_discharge`` (MN2 of ``bicmos_full`` removed) is caught by the rise row in the
       last BiCMOS signoff run. The upper device's removal was simulated in
       ``reports/bicmos_size.md``: no row fails (the rise gets faster), as the finding says.
       Its planted case comes with the layout's fault (issue 18).
   * - R27
     - The build stage has no room for the BiCMOS benches: 13 cells at seven corners fill about
       1130 of its 1200 s on 2 cores.
     - low
     - The BiCMOS benches get a measured 2-core line of their own, drawn from the whole run's
       headroom rather than the build stage's.
     - ``make bicmos`` runs in the test stage. ``.ci/run`` of 9d77059 on 2 cores: build stage
       900 s of 1200; the table 262 s and ``signoff run signoff/bicmos.toml`` 141 s, each on a
       line of its own; the whole run 1706 s of 3000 (``reports/ci_times.md``).
   * - R28
     - signoff's spec check issues a ``ROW/schematic`` item only while a block has no layout, so
       the study's schematic figures would lose their rows once the layout lands.
     - low
     - The schematic figures stay as columns of the table from ``make bicmos``; the rows judge
       the extracted netlist.
     - ``doc/bicmos_table.md`` (``make bicmos``) holds the schematic figures, and
       ``tests/test_bicmos_table.py`` holds the committed table to the built one. The extracted
       columns come with the layout.
   * - R29
     - The sizing rule held an xN output stage to exactly N fingers of N times the x1 width, so
       it refused R13's NMOS rows: ``an_inv_x4``'s 3 x 0.87 (2.61) and ``an_buf_x16``'s
       11 x 0.95 (10.45).
     - serious
     - ``tests/cdl.py`` takes an xN output stage as N PMOS fingers of 1.84 and N or fewer equal
       NMOS fingers, each the N x1 widths (0.65) shared out and rounded up to the 5 nm grid,
       none wider than the window's 1.00. ``an_tie``, whose name carries no drive, is sized as
       x1.
     - ``tests/test_cells.py::test_sizing`` on every cell's CDL, and
       ``test_sizing_case_refused`` on each case in ``tests/cases/sizing``: one NMOS finger too
       many (``an_inv_x2`` 3, ``an_buf_x4`` 5, ``an_buf_x16`` 17), a PMOS count other than N
       (``an_buf_x4`` 5, ``an_inv_x4`` 3, ``an_buf_x16`` 15), an NMOS total 5 or 10 nm either
       side of the rule (``an_buf_x4`` in three fingers, 2.60 and 2.625 against 2.61;
       ``an_buf_x16`` 10.44 and 10.46 against 10.45; ``an_inv_x4`` 2.595), an NMOS finger of
       1.005 past the window, and unequal fingers with the wide one first and last. All passed
       in the last signoff run.
   * - R30
     - The least grid load of ``an_buf_x16`` is 21 fF (0.005 of its 4.19 pF maximum
       capacitance). In the routed comparator it drives the GT port, 20.8 fF with the route, so
       OpenSTA extrapolates that stage's delay below the table.
     - minor
     - None: the load axis is one share of the maximum capacitance for every cell, and 20.8 fF
       lies 1 % under the first load. ``doc/characterisation.md`` states it.
     - ``tests/test_block.py::test_stage_delays_against_the_liberty_tables``, for each design:
       every routed stage of a cell with one input, inside the table, is within 3 % of the
       typical Liberty, at least three are compared, and a stage outside the table is counted
       apart, at most one. Passed in the last signoff run's pytest.
   * - R31
     - The tie cell's two devices are on with no drain bias, so ngspice gives its supply current
       as a few 1e-18 A of either sign: a negative leakage stops the run, and a positive one is
       rounding noise.
     - serious
     - ``char/characterise.py`` takes a supply current under 1 fA either way as none
       (``LEAST_CURRENT_A``), and more than 1 fA back into the supply still stops the run.
       ``an_tie``'s ``cell_leakage_power`` is 0 at every corner.
     - ``tests/test_tie.py``: ``test_leakage_under_the_least_current_is_none`` (0.99 fA either
       way is none, 2 fA out of the supply is kept) and
       ``test_leakage_just_past_the_least_current_into_the_supply_fails`` (1.01 fA). signoff's
       arcs check simulates no tie (it has no arc), and its liberty check read all seven files
       in the last signoff run.
   * - R32
     - An operating point of the hold bench with the ideal 1 uA loads already on settled on a
       false state, both devices off and the outputs driven past the rails (HI -18.8 V, LO
       14.5 V at ``mos_tt``).
     - serious
     - ``char/hold.py``'s deck (``char/benches/hold.sp.j2``) sweeps the load up from none at the
       full supply, where the state is unique, and reads the last point. Two supply ramps with no
       initial condition give the start-up figures and the loaded ones again.
     - ``hold_an_tie``, last signoff run: the DC point and both ramps gave the same loaded
       figures at all seven corners, at most 3.957 mV (HI, slow_3p0V_125C) against 10 mV.
       ``tests/test_tie.py`` holds the loaded figures at the typical corner to the devices' on
       resistance (5 %), and fails each figure 10 uV past 10 mV.
   * - R33
     - Two drawings of ``an_nor2_x1`` would stand side by side: the template study's folded
       9-site cell, over the 6-site bound, with a build, a sign-off configuration and tests of
       its own, and the unfolded cell of library Anvek.
     - minor
     - The unfolded 6-site ``an_nor2_x1`` (NMOS 2 x 0.65 in parallel, PMOS 2 x 1.84 in series)
       is in library Anvek. ``klayout/build_study.py``, ``signoff/template_study.toml`` and
       ``tests/test_study.py`` are removed; ``reports/template_study.md`` stays as the record of
       the frozen height (R5).
     - Last signoff run: ``an_nor2_x1`` passes drc, lvs, pex, lef, original, abutment, logic,
       arcs, its area goal (19.35 um2 against 19.36) and its margin rows (least NML 0.365 of
       VDD, at slow_3p3V_m40C). ``tests/test_primitives.py``: ``test_nor2_stack_is_unfolded``,
       ``test_nor2_b_contact_beside_the_riser``.
   * - R34
     - Icarus 13 drops the SDF's COND IOPATHs in ``alu4`` as well (R15): 51 of them, B1 of its
       17 ``an_aoi21_x1`` in three side states each.
     - serious
     - None in the project, as for the comparator: the IOPATH without COND carries the default
       arc's slowest values and runs in every state. The check of ``alu4`` is a listed miss
       beside the comparator's (``block:icarus`` in ``signoff/pending``).
     - ``tests/test_icarus.py``: ``test_routed_alu4_equals_rtl`` fails on the 51 unapplied
       CONDs (``miss:tests/test_icarus.py::test_routed_alu4_equals_rtl``, xfailed in the last
       signoff run's pytest); ``test_routed_block_vectors_equal_and_conds_covered`` reads 512 of
       512 vectors equal and holds each dropped COND to an IOPATH without COND that is no
       faster.
   * - R35
     - The BiCMOS output stage's MOS, gated straight from the 3.3 V input as in the reference
       circuits, kick the output past the HBTs' limits: when such a MOS turns off, its channel
       charge and gate overlap drive a lightly loaded output beyond the rails.
     - serious
     - Each input drives only a first inverter on VDDB, and a second one gives the output
       stage's gates their drive, so that no gate at a node of the HBTs swings more than VDDB.
       The output stage's NMOS lose drive (1.08 to 1.32 V on their gates instead of 3.3 V).
     - Scratch runs, 2026-12-20, not kept: at fast_1p32V_3p6V_m40C with 50 fF and 20 ps input
       edges the output fell to -0.25 V and the upper HBT saw 1.64 V. The last BiCMOS signoff
       run: the rows ``BLOCK_vce_unheld`` (1.4 V) and the locked ``BLOCK_vce`` pass for all three
       blocks at all five corners.
   * - R36
     - With the upper base discharged to the output, a lower base-discharge device gated from
       B1, as in the reference circuit, stays on through the fall (B1 follows the output down)
       and takes the lower HBT's base current, so the lower HBT hardly helps.
     - serious
     - The lower base discharge is gated by the inverted input at VDDB levels (AN), off through
       the fall and on from the first moment of the rise.
     - ``reports/bicmos_size.md``: the MN2 sweep; the fault ``bicmos_discharge`` shows that the
       device is needed for the rise.
   * - R37
     - An NMOS lower base drive from the output gated at VDDB levels has only VDDB - VBE, about
       0.3 V, on its gate, so the lower HBT barely conducts.
     - serious
     - The lower base drive is a PMOS from the output gated by AN, on while the output is above
       a PMOS threshold.
     - ``reports/bicmos_size.md``: the MP2 sweep; ``path_bicmos_full``'s fall rows in the last
       BiCMOS signoff run.
   * - R38
     - The npn13G2's thermal node stalls some transients ("Timestep too small") under one set of
       integration settings and not another, so a bench could fail for no fault of the circuit.
     - low
     - The SOA bench tries a fixed list of settings in turn, and only on a stalled time step; a
       run that stalls under all of them fails.
     - ``tests/test_bicmos.py``: ``test_stalled_run_tries_the_next_setting``,
       ``test_run_stalled_under_every_setting_raises``, ``test_other_failure_is_not_retried``.
   * - R39
     - No least output load was stated. The receiver alone lets kicks carry ``bicmos_full`` Q0
       and ``bicmos_nand2`` Q1 past 1.4 V at fast_1p32V_3p6V_m40C.
     - serious
     - At least 50 fF, receiver counted (``doc/bicmos.md``).
     - Runs not kept. ``BLOCK_vce_unheld`` holds at 50 fF.
   * - second review, case 1
     - A BiCMOS driver's 1.4 V high level can't drive the library's own 3.3 V cells, and the
       planned table compares a 0.7 V 50 % point with a 1.65 V one.
     - serious
     - A thick-oxide receiver restores VDDB levels to 3.3 V; a driver-load-receiver row at every
       corner; the table is taken at the restored output (``doc/bicmos.md``).
     - ``make receiver-1p4V``, 2026-12-19: ``an_inv_x1`` fed 1.4 V gives 3.01 V and draws
       64 uA. The rule is built: ``bicmos_receiver`` follows every block in ``path_BLOCK``, whose
       rows hold the receiver's vectors and delays at all five corners, and in the table.
