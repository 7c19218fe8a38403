import functools
import json
import os
import re
import subprocess
import sys

import pytest

from char import compare
from char import corners as cornerlist

ROOT = os.path.join(os.path.dirname(__file__), "..")
CASES = os.path.join(os.path.dirname(__file__), "cases")
sys.path.insert(0, os.path.join(ROOT, "block"))

import antennas  # noqa: E402
import report  # noqa: E402
import route_drc  # noqa: E402
from block import designs  # noqa: E402

TYPICAL = os.path.join(ROOT, report.LIBERTY.format(cornerlist.typical().name))
DESIGNS = designs.names()

CLEAN = "[INFO ANT-0002] Found 0 net violations.\n[INFO ANT-0001] Found 0 pin violations.\n"


# antennas

def test_no_violation_passes(tmp_path):
    log = tmp_path / "antennas.log"
    log.write_text(CLEAN)
    assert antennas.main([str(log)]) == 0


@pytest.mark.parametrize("text", [
    CLEAN.replace("Found 0 net", "Found 1 net"),
    CLEAN.replace("Found 0 pin", "Found 1 pin"),
])
def test_one_violation_fails(tmp_path, text):
    log = tmp_path / "antennas.log"
    log.write_text(text)
    assert antennas.main([str(log)]) == 1


@pytest.mark.parametrize("text", ["", CLEAN.splitlines()[0] + "\n", CLEAN + CLEAN,
                                  CLEAN.replace("Found 0 net", "Found no net")])
def test_missing_or_garbled_count_fails(tmp_path, text):
    log = tmp_path / "antennas.log"
    log.write_text(text)
    assert antennas.main([str(log)]) == 1


def test_missing_log_fails(tmp_path):
    assert antennas.main([str(tmp_path / "none.log")]) == 1


# the detailed route's DRC report

SHORT = os.path.join(CASES, "route_drc_short.rpt")
SPACING = ("violation type: Metal Spacing\n\tsrcs: net:_03_ obstruction: \n"
           "\tbbox = (27.4600, 36.8150) - (27.6420, 37.1050) on Layer Metal3\n")


def short_text():
    with open(SHORT) as stream:
        return stream.read()


def route_report(folder, text):
    path = folder / "5_route_drc.rpt"
    path.write_text(text)
    return str(path)


def test_empty_route_report_passes(tmp_path, capsys):
    assert route_drc.main([route_report(tmp_path, "")]) == 0
    assert capsys.readouterr().out == "route_drc: no violation\n"


def test_one_route_violation_fails_naming_it(capsys):
    assert route_drc.main([SHORT]) == 1
    message = capsys.readouterr().err
    assert "leaves 1 violation: 1 Short on Metal2" in message
    assert "Short on Metal2 at (27.46, 16.655) - (27.642, 16.945) um, net:_15_ net:net6" in message


@pytest.mark.parametrize("shorts, spacings", [(2, 1), (1, 2)])
def test_route_violations_counted_by_kind_and_layer(tmp_path, capsys, shorts, spacings):
    text = short_text() * shorts + SPACING * spacings
    assert route_drc.main([route_report(tmp_path, text)]) == 1
    counts = {"Short on Metal2": shorts, "Metal Spacing on Metal3": spacings}
    most, least = sorted(counts, key=counts.get, reverse=True)
    assert f"leaves 3 violations: 2 {most}, 1 {least} " in capsys.readouterr().err


def test_route_violations_past_the_listed_are_counted(tmp_path, capsys):
    text = short_text() * (route_drc.LISTED + 1)
    assert route_drc.main([route_report(tmp_path, text)]) == 1
    message = capsys.readouterr().err
    assert message.count("\n  Short on Metal2 at ") == route_drc.LISTED
    assert message.endswith("\n  and 1 more\n")


def test_route_violation_with_a_comment_is_read():
    found = route_drc.violations(short_text().replace("\tbbox", "\tcomment: two nets\n\tbbox"))
    assert [(violation.kind, violation.comment) for violation in found] == [("Short", "two nets")]


def test_missing_route_report_fails(tmp_path, capsys):
    assert route_drc.main([str(tmp_path / "5_route_drc.rpt")]) == 1
    assert "the detailed route wrote no DRC report" in capsys.readouterr().err


def test_unreadable_route_report_fails(tmp_path, capsys):
    binary = tmp_path / "binary.rpt"
    binary.write_bytes(b"violation type: Short\n\xff\xfe\n")
    assert route_drc.main([str(binary)]) == 1
    assert route_drc.main([str(tmp_path)]) == 1
    assert capsys.readouterr().err.splitlines() == [f"route_drc: {binary} is not text",
                                                    f"route_drc: cannot read {tmp_path}: Is a directory"]


@pytest.mark.parametrize("text, message", [
    ("\n", "line 1 is no 'violation type:' line"),
    ("no violations\n", "line 1 is no 'violation type:' line"),
    (SPACING.replace("violation type: Metal Spacing", "violation type: "), "line 1 is no 'violation type:'"),
    (SPACING.replace("\tsrcs:", "\tsources:"), "line 2 is no 'srcs:' line"),
    (SPACING.rsplit("\t", 1)[0], "the end of the report is no 'bbox"),
    (SPACING.replace("27.6420", "27.64.20"), "line 3 is no 'bbox"),
    (SPACING.replace(" on Layer Metal3", ""), "line 3 is no 'bbox"),
    (SPACING + "\n", "line 4 is no 'violation type:' line"),
])
def test_garbled_route_report_fails(tmp_path, capsys, text, message):
    assert route_drc.main([route_report(tmp_path, text)]) == 1
    error = capsys.readouterr().err
    assert "is not OpenROAD's DRC report" in error and message in error


def test_make_block_runs_the_route_report_check():
    # -W puts the block's rule, and nothing else, out of date; -n prints it without running
    design = designs.read("alu4")
    reports = design.logs.replace(os.path.join("work", "logs"), os.path.join("work", "reports"))
    run = subprocess.run(["make", "-n", "-W", "block/route_drc.py", f"{design.build}/6_final.odb"],
                         capture_output=True, text=True, cwd=ROOT)
    assert run.returncode == 0, run.stderr
    assert f".venv/bin/python block/route_drc.py {reports}/5_route_drc.rpt" in run.stdout.splitlines()


# the designs under block/

CONFIG = """export DESIGN_NAME = small_top
export DESIGN_NICKNAME = small
export VERILOG_FILES = $(DESIGN_DIR)/small.sv $(DESIGN_DIR)/small_top.sv
export REFERENCE = small
"""


def design_folder(root, name, config=CONFIG):
    folder = root / "block" / name
    folder.mkdir(parents=True)
    (folder / "config.mk").write_text(config)
    return folder


def test_design_read_from_its_config(tmp_path, monkeypatch):
    monkeypatch.setattr(designs, "ROOT", str(tmp_path))
    folder = design_folder(tmp_path, "small")
    (folder / "small.sv").write_text("module small (input logic A, output logic Y);\nendmodule\n")
    (folder / "small_top.sv").write_text("module small_top (input logic A, output logic Y);\nendmodule\n")
    design = designs.read("small")
    assert (design.top, design.nickname, design.reference) == ("small_top", "small", "small")
    assert design.sources == ("block/small/small.sv", "block/small/small_top.sv")
    assert design.build == os.path.join("build", "block", "small")
    assert design.logs == os.path.join("build", "block", "small", "work", "logs", "anvek", "small", "base")
    assert design.rtl() == ["block/small/small.sv"]


@pytest.mark.parametrize("config, message", [
    (CONFIG.replace("export REFERENCE = small\n", ""), "gives no REFERENCE"),
    (CONFIG.replace("small_top\n", "\n", 1), "gives no DESIGN_NAME"),
    (CONFIG.replace("$(DESIGN_DIR)/small.sv", "$(SOURCES)/small.sv"), r"names \$\(SOURCES\)/small.sv"),
])
def test_design_config_missing_or_garbled_fails(tmp_path, monkeypatch, config, message):
    monkeypatch.setattr(designs, "ROOT", str(tmp_path))
    design_folder(tmp_path, "small", config)
    with pytest.raises(ValueError, match=message):
        designs.read("small")


def test_design_without_config_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(designs, "ROOT", str(tmp_path))
    (tmp_path / "block" / "small").mkdir(parents=True)
    with pytest.raises(ValueError, match="no block/small/config.mk"):
        designs.read("small")


def test_default_design_first_then_by_name(tmp_path, monkeypatch):
    # names either side of the default's
    monkeypatch.setattr(designs, "ROOT", str(tmp_path))
    for name in ("zeta", "platform", "comparator", "alu4"):
        design_folder(tmp_path, name)
    (tmp_path / "block" / "notes").mkdir()
    assert designs.names() == ["comparator", "alu4", "zeta"]


def test_every_design_routed_by_make_all():
    # the Makefile's list and this one agree on the designs of block/
    run = subprocess.run(["make", "-s", "-n", "-p", "venv"], capture_output=True, text=True, cwd=ROOT)
    found = re.search(r"^BLOCK_DESIGNS := (.*)$", run.stdout, re.M)
    assert found and found.group(1).split() == DESIGNS


# the report's reading

def test_elapsed_time():
    assert report.elapsed("x\nElapsed time: 1:02.50[h:]min:sec. CPU time\n") == pytest.approx(62.5)
    assert report.elapsed("Elapsed time: 1:00:01.00[h:]min:sec. CPU\n") == pytest.approx(3601.0)


@pytest.mark.parametrize("text", ["", "Elapsed time: 0:01.00[h:]min:sec.\n" * 2, "Elapsed time: soon\n"])
def test_elapsed_time_not_once_fails(text):
    with pytest.raises(ValueError):
        report.elapsed(text)


PATH = """Startpoint: A[0] (input port clocked by virtual)
Endpoint: LT (output port clocked by virtual)
Path Group: virtual
Path Type: max

    Delay      Time   Description
-------------------------------------------------------------
   0.0000    0.0000   clock virtual (rise edge)
   0.0000    0.0000 v input external delay
   1.4677    1.4677 ^ LT (out)
             1.4677   data arrival time

   5.0000    5.0000   clock virtual (rise edge)
   0.0000    5.0000   output external delay
             5.0000   data required time
-------------------------------------------------------------
             5.0000   data required time
            -1.4677   data arrival time
-------------------------------------------------------------
             3.5323   slack (MET)
"""
VIOLATED = PATH.replace("5.0000", "1.2000").replace("3.5323   slack (MET)", "-0.2677   slack (VIOLATED)")


@pytest.mark.parametrize("text, required, slack", [(PATH, 5.0, 3.5323), (VIOLATED, 1.2, -0.2677)])
def test_worst_path(text, required, slack):
    assert report.worst_path(text) == ("A[0]", "LT", 1.4677, required, slack)


@pytest.mark.parametrize("text, message", [
    ("", "0 paths"),
    (PATH + PATH, "2 paths"),
    (PATH.replace("Endpoint", "End"), "0 paths"),
    (PATH.replace("3.5323   slack (MET)\n", ""), "0 slack lines"),
    (PATH.replace("data required time", "required"), "no 'data required time'"),
    (PATH.replace("5.0000   data required time", "5.0O00   data required time"), "'5.0O00'"),
    (PATH.replace("3.5323   slack", "3.53.23   slack"), "'3.53.23'"),
])
def test_worst_path_not_once_or_garbled_fails(text, message):
    with pytest.raises(ValueError, match=message):
        report.worst_path(text)


def test_missing_liberty_names_its_corner():
    with pytest.raises(ValueError, match="no_corner"):
        report.timing("no_corner", designs.read("comparator"))


def test_missing_metric_fails(tmp_path):
    path = tmp_path / "6_report.json"
    path.write_text(json.dumps({"finish__design__instance__area": 1.0}))
    with pytest.raises(ValueError, match="no finish__design__core__area"):
        report.metrics(str(path))


# the figures, by hand and by a second computation

def liberty_areas():
    library = compare.Library(TYPICAL)
    return {compare.text(cell.args[0]): float(cell["area"]) for cell in library.group.get_groups("cell")}


def hand_placed_taps(design):
    count = 0
    for source in design.sources:
        with open(os.path.join(ROOT, source)) as stream:
            count += len(re.findall(r"^\s*(?:\(\*\s*keep\s*\*\)\s*)?an_tap\s+\w+\s*\(", stream.read(), re.M))
    return count


@pytest.mark.parametrize("name", DESIGNS)
def test_cell_area_and_utilisation_by_hand(name):
    design = designs.read(name)
    figures, _ = report.metrics(os.path.join(ROOT, design.logs, "6_report.json"))
    with open(os.path.join(ROOT, design.build, "6_final.v")) as stream:
        netlist = stream.read()
    areas = liberty_areas()
    instances = re.findall(r"^\s*(an_\w+)\s+\S+\s*\(", netlist, re.M)
    assert "an_tap" not in instances and not any(cell.startswith("an_fill") for cell in instances)
    # 6_final.v leaves out the cells with no signal pin; the flow's area counts the taps of the
    # wrapper and no fill
    by_hand = sum(areas[cell] for cell in instances) + hand_placed_taps(design) * areas["an_tap"]
    assert figures["finish__design__instance__area"] == pytest.approx(by_hand, abs=0.01)
    assert figures["finish__design__instance__utilization"] == pytest.approx(
        by_hand / figures["finish__design__core__area"], rel=1e-3)


# the constant from the tie cell

INSTANCE = re.compile(r"^\s*(an_\w+)\s+(\S+)\s*\(([^;]*)\);", re.M)
CONNECTION = re.compile(r"\.(\w+)\(\s*([^()\s]+)\s*\)")
# buffer: (input, output)
BUFFERS = {"an_buf_x4": ("A", "X"), "an_buf_x16": ("A", "X")}


@functools.cache
def output_pins():
    library = compare.Library(TYPICAL)
    return {compare.text(cell.args[0]): {compare.text(pin.args[0]) for pin in cell.get_groups("pin")
                                         if compare.text(pin["direction"]) == "output"}
            for cell in library.group.get_groups("cell")}


def tie_path(netlist, port):
    """[(cell, instance)] from the driver of `port` back to the an_tie whose HI it is, through
    buffers alone; any other driver, none, or two on one net raise ValueError."""
    outputs = output_pins()
    drivers = {}
    for cell, instance, pins in INSTANCE.findall(netlist):
        if cell not in outputs:
            raise ValueError(f"{instance} is an {cell}, which the Liberty does not hold")
        connections = dict(CONNECTION.findall(pins))
        for pin, net in connections.items():
            if pin in outputs[cell]:
                drivers.setdefault(net, []).append((cell, instance, pin, connections))

    path = []
    net = port
    while True:
        found = drivers.get(net, [])
        if not found:
            raise ValueError(f"nothing drives {net}")
        if len(found) > 1:
            raise ValueError(f"{net} has {len(found)} drivers: " + ", ".join(driver[1] for driver in found))
        cell, instance, pin, connections = found[0]
        if (cell, instance) in path:
            raise ValueError(f"{net} comes from {instance} again: the buffers make a loop")
        path.append((cell, instance))
        if (cell, pin) == ("an_tie", "HI"):
            return path
        if BUFFERS.get(cell, (None, None))[1] != pin:
            raise ValueError(f"{net} comes from {instance} ({cell} {pin}), neither a buffer nor an_tie HI")
        if BUFFERS[cell][0] not in connections:
            raise ValueError(f"{instance} ({cell}) has no net on {BUFFERS[cell][0]}")
        net = connections[BUFFERS[cell][0]]


def test_alu4_constant_comes_from_the_tie_cell():
    design = designs.read("alu4")
    with open(os.path.join(ROOT, design.build, "6_final.v")) as stream:
        path = tie_path(stream.read(), "VALID")
    assert path[-1][0] == "an_tie"
    assert all(cell in BUFFERS for cell, _ in path[:-1])


TIED = """module small_top (VALID, A);
 output VALID;
 input A;
 wire net1;
 wire net2;

{}
endmodule
"""


@pytest.mark.parametrize("cells, path", [
    (" an_tie tie (.HI(VALID));", [("an_tie", "tie")]),
    (" an_tie tie (.HI(net1),\n    .LO(net2));\n an_buf_x4 output1 (.A(net1),\n    .X(VALID));",
     [("an_buf_x4", "output1"), ("an_tie", "tie")]),
    (" an_tie tie (.HI(net2));\n an_buf_x4 buffer (.A(net2), .X(net1));\n an_buf_x16 output1 (.A(net1), .X(VALID));",
     [("an_buf_x16", "output1"), ("an_buf_x4", "buffer"), ("an_tie", "tie")]),
])
def test_tie_through_buffers_is_followed(cells, path):
    assert tie_path(TIED.format(cells), "VALID") == path


@pytest.mark.parametrize("cells, message", [
    (" an_tie tie (.LO(net2));\n an_inv_x1 flip (.A(net2), .Y(net1));\n an_buf_x4 output1 (.A(net1), .X(VALID));",
     r"net1 comes from flip \(an_inv_x1 Y\)"),
    (" an_buf_x4 output1 (.A(A), .X(VALID));", "nothing drives A"),
    (" an_tie tie (.LO(net1));\n an_buf_x4 output1 (.A(net1), .X(VALID));", r"net1 comes from tie \(an_tie LO\)"),
    (" an_tie tie (.LO(VALID));", r"VALID comes from tie \(an_tie LO\)"),
    (" an_buf_x4 output1 (.X(VALID));", r"output1 \(an_buf_x4\) has no net on A"),
    (" an_tie tie (.HI(VALID));\n an_inv_x1 flip (.A(A), .Y(VALID));", "VALID has 2 drivers: tie, flip"),
    (" an_buf_x4 first (.A(net1), .X(VALID));\n an_buf_x4 second (.A(VALID), .X(net1));", "loop"),
    (" an_tie tie (.HI(net1));\n an_buf_x2 output1 (.A(net1), .X(VALID));", "an_buf_x2, which the Liberty"),
    (" assign VALID = 1'b1;", "nothing drives VALID"),
])
def test_constant_not_from_the_tie_fails(cells, message):
    with pytest.raises(ValueError, match=message):
        tie_path(TIED.format(cells), "VALID")


STAGE = re.compile(r"^\s+([\d.]+)\s+([\d.]+)\s+([\d.]+)\s+[\d.]+\s+([v^])\s+(\S+)/(\w+)\s+\((an_\w+)\)\s*$")
INPUT = re.compile(r"^\s+([\d.]+)\s+[\d.]+\s+[\d.]+\s+([v^])\s+(\S+)/(\w+)\s+\((an_\w+)\)\s*$")


@pytest.mark.parametrize("name", DESIGNS)
def test_stage_delays_against_the_liberty_tables(name):
    design = designs.read(name)
    script = os.path.join(CASES, "path_fields.tcl")
    env = dict(os.environ, LIB=TYPICAL, BLOCK=design.build, TOP=design.top)
    run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", script], capture_output=True, text=True,
                         env=env, cwd=ROOT)
    assert run.returncode == 0, run.stderr
    library = compare.Library(TYPICAL)
    slews = {}
    compared = outside = 0
    for line in run.stdout.splitlines():
        given = INPUT.match(line)
        if given:
            slews[given.group(3)] = float(given.group(1))
            continue
        stage = STAGE.match(line)
        if not stage or stage.group(7) == "an_aoi21_x1":
            continue
        cap, _, delay, edge, instance, pin, cell = stage.groups()
        group = library.cell(cell)
        inputs = [compare.text(p.args[0]) for p in group.get_groups("pin") if compare.text(p["direction"]) == "input"]
        if len(inputs) != 1:
            continue
        timing = compare.default_timing(library, group, compare.Row("own", cell, inputs[0], pin))
        table = compare.Table(library, timing.get_group("cell_rise" if edge == "^" else "cell_fall"), library.time)
        try:
            expected = table.at(slews[instance] * 1e-9, float(cap) * 1e-12) / 1e-9
        except compare.OutsideTable:
            # OpenSTA extrapolates there: in the comparator, an_buf_x16 into the GT port, below
            # its least grid load
            outside += 1
            continue
        assert float(delay) == pytest.approx(expected, rel=0.03), line
        compared += 1
    assert compared >= 3 and outside <= 1


def test_every_locked_corner_reported_for_every_design(tmp_path):
    out = tmp_path / "block.md"
    assert report.main(["--out", str(out)]) == 0
    rows = re.findall(r"^\| (\S+) \| (\S+) \| \S+ \| \S+ \| [\d.]+ \| [\d.]+ \| -?[\d.]+ \|$", out.read_text(), re.M)
    assert rows == [(corner.name, name) for corner in cornerlist.corners() for name in DESIGNS]
    header = re.search(r"^\| figure \| (.*) \|$", out.read_text(), re.M)
    assert header and header.group(1).split(" | ") == DESIGNS


@pytest.mark.parametrize("name", DESIGNS)
def test_route_leaves_no_drc_violation(name):
    design = designs.read(name)
    with open(os.path.join(ROOT, design.logs, "5_2_route.json")) as stream:
        route = json.load(stream)
    assert route["detailedroute__route__drc_errors"] == 0
    reports = design.logs.replace(os.path.join("work", "logs"), os.path.join("work", "reports"))
    assert route_drc.main([os.path.join(ROOT, reports, "5_route_drc.rpt")]) == 0


CLOCK = re.compile(r"^create_clock\b.*\s-period\s+(\S+)", re.M)
OUTPUT_DELAY = re.compile(r"^set_output_delay\s+(\S+)\s", re.M)


@pytest.mark.parametrize("name", DESIGNS)
def test_slack_is_the_period_less_the_output_delay_and_the_arrival(name):
    design = designs.read(name)
    with open(os.path.join(ROOT, design.build, "6_final.sdc")) as stream:
        sdc = stream.read()
    periods = CLOCK.findall(sdc)
    delays = {float(delay) for delay in OUTPUT_DELAY.findall(sdc)}
    assert len(periods) == 1 and len(delays) == 1
    path = report.timing(cornerlist.typical().name, design)
    assert path.slack == pytest.approx(float(periods[0]) - delays.pop() - path.arrival, abs=1e-3)
