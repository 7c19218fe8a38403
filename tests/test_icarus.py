import os
import re
import shutil
import subprocess
import sys

import pytest

from block import designs, icarus

ROOT = os.path.join(os.path.dirname(__file__), "..")
FAULTS = os.path.join(os.path.dirname(__file__), "faults")
COMPARATOR = designs.read("comparator")
ALU4 = designs.read("alu4")
BLOCK = os.path.join(ROOT, COMPARATOR.build)
# a vector whose EQ rises from the one before: A=1 B=0, then A=1 B=1
EQ_RISES = 17
PLANTED = 7.0


def fresh_sdf(design, folder):
    """A routed design's SDF, written afresh by block/sdf.tcl."""
    build = os.path.join(ROOT, design.build)
    for name in ("6_final.v", "6_final.spef", "6_final.sdc"):
        if not os.path.isfile(os.path.join(build, name)):
            pytest.fail(f"no {design.build}/{name}: run `make block DESIGN={design.name}` first")
    if shutil.which("sta") is None:
        pytest.fail("no sta on PATH to write the SDF")
    path = folder / "6_final.sdf"
    process = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "block/sdf.tcl"], cwd=ROOT,
                             env={**os.environ, "BLOCK": design.build, "TOP": design.top, "SDF": str(path)},
                             capture_output=True, text=True)
    if process.returncode != 0 or not path.is_file():
        pytest.fail("block/sdf.tcl failed: " + (process.stdout + process.stderr)[-2000:])
    return str(path)


@pytest.fixture(scope="module")
def sdf(tmp_path_factory):
    return fresh_sdf(COMPARATOR, tmp_path_factory.mktemp("sdf"))


@pytest.fixture(scope="module")
def alu4_sdf(tmp_path_factory):
    return fresh_sdf(ALU4, tmp_path_factory.mktemp("sdf"))


ROUTED = [(COMPARATOR, "sdf", 256), (ALU4, "alu4_sdf", 512)]
ROUTED_IDS = [design.name for design, _, _ in ROUTED]


def netlist_text():
    return read(os.path.join(BLOCK, "6_final.v"))


def first_instance(cell):
    """The name of the routed netlist's first instance of `cell`."""
    match = re.search(rf"^\s*{cell}\s+(\S+)\s*\(", netlist_text(), re.M)
    assert match, f"no {cell} in the routed netlist"
    return match.group(1)


def eq_driver():
    """The instance that drives the EQ output."""
    match = re.search(r"^\s*an_\w+\s+(\S+)\s*\([^;]*\.\w+\(EQ\)\s*\);", netlist_text(), re.M)
    assert match, "no instance drives EQ in the routed netlist"
    return match.group(1)


def instance_block(text, instance):
    """(start, end) of the CELL of one instance in an SDF's text."""
    start = text.index(f"(INSTANCE {instance})")
    return start, text.index("\n (CELL", start) if "\n (CELL" in text[start:] else len(text)


def planted(text, instance, pattern, replacement):
    """The SDF text with one substitution inside one instance's CELL; none made raises."""
    start, end = instance_block(text, instance)
    block, count = re.subn(pattern, replacement, text[start:end], count=1)
    assert count == 1, f"{pattern} not in the CELL of {instance}"
    return text[:start] + block + text[end:]


def write(path, text):
    path.write_text(text)
    return str(path)


def read(path):
    with open(path) as stream:
        return stream.read()


def eq_rise(output):
    """The time after the input change at which the traced vector's EQ reads 1."""
    times = [float(match.group(1)) for match in
             re.finditer(rf"trace: vector {EQ_RISES} .* EQ=1 .* at (\d+\.\d+) ns", output)]
    assert times, f"no trace of EQ rising in:\n{output}"
    return times[0]


def besides_conds(reasons):
    """The reasons other than the COND IOPATHs that Icarus 13 does not apply."""
    return [reason for reason in reasons if not reason.startswith("Icarus did not apply the COND IOPATH")]


# the real blocks

def test_routed_block_equals_rtl(sdf):
    output, reasons = icarus.check(COMPARATOR, sdf=sdf)
    assert reasons == []
    assert "tb_routed: 256 of 256 vectors equal, 0 unequal, 0 unknown" in output.splitlines()


def test_routed_alu4_equals_rtl(alu4_sdf):
    output, reasons = icarus.check(ALU4, sdf=alu4_sdf)
    assert reasons == []
    assert "tb_routed: 512 of 512 vectors equal, 0 unequal, 0 unknown" in output.splitlines()


@pytest.mark.parametrize("design, fixture, vectors", ROUTED, ids=ROUTED_IDS)
def test_sdf_has_min_and_max_only(design, fixture, vectors, request):
    delays = re.findall(r"\(IOPATH \S+ \S+ (\([^)]*\))", read(request.getfixturevalue(fixture)))
    assert delays and all(re.fullmatch(r"\(\d+\.\d+::\d+\.\d+\)", delay) for delay in delays)


@pytest.mark.parametrize("design, fixture, vectors", ROUTED, ids=ROUTED_IDS)
def test_routed_block_vectors_equal_and_conds_covered(design, fixture, vectors, request):
    # what holds while Icarus 13 applies no COND: every vector equal, and each COND IOPATH that it
    # drops has an IOPATH of the same pins without COND, no faster, in its place
    path = request.getfixturevalue(fixture)
    output, reasons = icarus.check(design, sdf=path)
    conds = len(re.findall(r"\(COND ", read(path)))
    assert len(reasons) - len(besides_conds(reasons)) == conds
    assert besides_conds(reasons) == []
    assert f"tb_routed: {vectors} of {vectors} vectors equal, 0 unequal, 0 unknown" in output.splitlines()


@pytest.mark.parametrize("design, fixture, vectors", ROUTED, ids=ROUTED_IDS)
def test_script_reports_the_vectors(design, fixture, vectors, request):
    process = subprocess.run([sys.executable, "block/icarus.py", "--design", design.name,
                              "--sdf", request.getfixturevalue(fixture)], cwd=ROOT, capture_output=True, text=True)
    assert f"tb_routed: {vectors} of {vectors} vectors equal, 0 unequal, 0 unknown" in process.stdout
    assert process.returncode == (1 if "did not apply the COND IOPATH" in process.stderr else 0)


# planted faults

def test_fault_patch_says_it_is_a_test_bug():
    assert read(os.path.join(FAULTS, "rtl_inverts_eq.patch")).startswith("Deliberate test bug")


def test_rtl_that_inverts_eq_fails(sdf, tmp_path):
    copy = tmp_path / "block" / "comparator" / "comparator.sv"
    copy.parent.mkdir(parents=True)
    shutil.copy(os.path.join(ROOT, "block", "comparator", "comparator.sv"), copy)
    subprocess.run(["git", "apply", os.path.abspath(os.path.join(FAULTS, "rtl_inverts_eq.patch"))],
                   cwd=tmp_path, check=True)
    assert "DELIBERATE TEST BUG" in copy.read_text()
    output, reasons = icarus.check(COMPARATOR, rtl=str(copy), sdf=sdf)
    unequal = [reason for reason in reasons if reason.startswith("the routed block differs from the RTL")]
    assert len(unequal) == 256
    assert "0 of 256 vectors equal" in reasons


def test_planted_delay_is_applied(sdf, tmp_path):
    real = eq_rise(icarus.check(COMPARATOR, sdf=sdf, trace=EQ_RISES)[0])
    # the first triple of the driver's IOPATH is its output's rise, whichever pin that is
    rise = rf"(IOPATH A \1 ({PLANTED:.4f}::{PLANTED:.4f})"
    slow = write(tmp_path / "slow.sdf", planted(read(sdf), eq_driver(), r"\(IOPATH A ([XY]) \([^)]*\)", rise))
    output, reasons = icarus.check(COMPARATOR, sdf=slow, trace=EQ_RISES)
    assert besides_conds(reasons) == []
    assert real < PLANTED <= eq_rise(output)


def test_missing_sdf_fails(tmp_path):
    with pytest.raises(icarus.Failure, match="no SDF"):
        icarus.check(COMPARATOR, sdf=str(tmp_path / "absent.sdf"))


def test_missing_netlist_fails(sdf, tmp_path):
    with pytest.raises(icarus.Failure, match="no netlist"):
        icarus.check(COMPARATOR, netlist=str(tmp_path / "absent.v"), sdf=sdf)


def test_script_fails_without_sdf(tmp_path):
    process = subprocess.run([sys.executable, "block/icarus.py", "--sdf", str(tmp_path / "absent.sdf")],
                             cwd=ROOT, capture_output=True, text=True)
    assert process.returncode == 1
    assert "icarus: no SDF" in process.stderr


def test_iopath_on_a_missing_pin_fails(sdf, tmp_path):
    inverter = first_instance("an_inv_x1")
    wrong = write(tmp_path / "pin.sdf", planted(read(sdf), inverter, r"\(IOPATH A Y ", "(IOPATH A Z "))
    output, reasons = icarus.check(COMPARATOR, sdf=wrong)
    assert f"Unable to match ModPath A -> Z in tb_routed.device.{inverter}" in output
    assert any(reason.startswith("Icarus did not apply the IOPATH A Z") for reason in reasons)


def test_cell_on_a_missing_instance_fails(sdf, tmp_path):
    inverter = first_instance("an_inv_x1")
    wrong = write(tmp_path / "instance.sdf", read(sdf).replace(f"(INSTANCE {inverter})", "(INSTANCE absent)"))
    output, reasons = icarus.check(COMPARATOR, sdf=wrong)
    assert any(reason.startswith("Icarus did not apply the CELL") for reason in reasons)
    assert f"the SDF has no CELL for {inverter} (an_inv_x1)" in reasons


def test_cond_of_no_specify_path_fails(sdf, tmp_path):
    # Icarus drops every COND without a word of the condition, so the check reads it against the model
    wrong = write(tmp_path / "cond.sdf", planted(read(sdf), first_instance("an_aoi21_x1"), r"\(COND A1 == 1'b1 && A2 == 1'b0",
                                                 "(COND A1 == 1'b1 && A2 == 1'b1"))
    output, reasons = icarus.check(COMPARATOR, sdf=wrong)
    assert [reason for reason in reasons if "matches no `if` path of an_aoi21_x1" in reason]


def test_cond_slower_than_its_plain_iopath_fails(sdf, tmp_path):
    wrong = write(tmp_path / "slow_cond.sdf", planted(read(sdf), first_instance("an_aoi21_x1"), r"\(COND A1 == 1'b1 && A2 == 1'b0\n"
                                                      r"\s*\(IOPATH B1 Y \([^)]*\)",
                                                      "(COND A1 == 1'b1 && A2 == 1'b0\n     (IOPATH B1 Y (5.0::5.0)"))
    output, reasons = icarus.check(COMPARATOR, sdf=wrong)
    assert [reason for reason in reasons if "the rise delay 5.0 ns that Icarus drops is slower" in reason]


def test_undriven_net_reads_x(sdf, tmp_path):
    # the input of the cell that drives EQ left on a wire that nothing drives
    driver = eq_driver()
    netlist = netlist_text()
    instance = re.search(rf"^(\s*an_\w+\s+{re.escape(driver)}\s*\(\.A\()(\S+?)(\),)", netlist, re.M)
    assert instance, f"{driver} has no input A first"
    netlist = netlist.replace(instance.group(0), instance.group(1) + "undriven" + instance.group(3))
    netlist = re.sub(r"^(\s*)wire ", r"\1wire undriven;\n\1wire ", netlist, count=1, flags=re.M)
    # the SDF without the wire to the pin left undriven
    text = read(sdf)
    wire = re.search(rf"\n\s*\(INTERCONNECT \S+ {re.escape(driver)}/A [^\n]*", text)
    assert wire
    output, reasons = icarus.check(COMPARATOR, netlist=write(tmp_path / "undriven.v", netlist),
                                   sdf=write(tmp_path / "undriven.sdf", text.replace(wire.group(), "")))
    unknown = [reason for reason in reasons if reason.startswith("an output reads X or Z")]
    assert len(unknown) == 256 and all(re.search(r"EQ=[xz] ", reason) for reason in unknown)
    assert besides_conds(reasons) == unknown + ["0 of 256 vectors equal"]


def test_simulator_missing_fails(sdf, monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(icarus.Failure, match="no iverilog on PATH"):
        icarus.check(COMPARATOR, sdf=sdf)


def test_simulator_exiting_nonzero_fails(sdf, monkeypatch, tmp_path):
    os.symlink(shutil.which("iverilog"), tmp_path / "iverilog")
    vvp = tmp_path / "vvp"
    vvp.write_text("#!/bin/sh\necho 'tb_routed: 256 of 256 vectors equal, 0 unequal, 0 unknown'\nexit 3\n")
    vvp.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tmp_path}:{os.environ['PATH']}")
    with pytest.raises(icarus.Failure, match="vvp exits 3"):
        icarus.check(COMPARATOR, sdf=sdf)


# what the check takes of Icarus 13: a COND dropped, with a warning under -sdf-warn, and an IOPATH
# without COND put on every specify path of its pins, an `if` one too

AOI21_BENCH = """\
`timescale 1ns/1ps
module bench;
  reg a1, a2, b1;
  wire y;
  an_aoi21_x1 aoi21 (.A1(a1), .A2(a2), .B1(b1), .Y(y));
  always @(y) $display("y=%b at %.4f", y, $realtime);
  initial begin
    $sdf_annotate("aoi21.sdf", aoi21);
    {a1, a2, b1} = 3'b000;
    #20 b1 = 1;
    #20 b1 = 0;
    #20 a1 = 1;
    #20 b1 = 1;
    #20 $finish;
  end
endmodule
"""

AOI21_SDF = """\
(DELAYFILE
 (SDFVERSION "3.0")
 (TIMESCALE 1ns)
 (CELL
  (CELLTYPE "an_aoi21_x1")
  (INSTANCE)
  (DELAY
   (ABSOLUTE
    (IOPATH B1 Y (5.0::5.0) (7.0::7.0))
    (COND A1 == 1'b1 && A2 == 1'b0
     (IOPATH B1 Y (1.0::1.0) (1.0::1.0)))
   )
  )
 )
)
"""


def test_icarus_drops_cond_and_applies_plain_iopath_to_if_paths(tmp_path):
    (tmp_path / "bench.v").write_text(AOI21_BENCH)
    (tmp_path / "aoi21.sdf").write_text(AOI21_SDF)
    subprocess.run(["iverilog", *icarus.COMPILE[:-2], "-o", "bench.vvp",
                    os.path.abspath(os.path.join(ROOT, "cells", "an_aoi21_x1", "an_aoi21_x1.v")), "bench.v"],
                   cwd=tmp_path, check=True)
    process = subprocess.run(["vvp", "-n", "bench.vvp", "-sdf-warn"], cwd=tmp_path, capture_output=True,
                             text=True, check=True)
    assert icarus.COND_DROPPED.search(process.stdout)
    # B1 falls Y through `if (A1 == 1'b0 && A2 == 1'b0)`, then through the COND's state, 7 ns each
    falls = [float(time) for time in re.findall(r"y=0 at (\d+\.\d+)", process.stdout)]
    assert falls == [27.0, 87.0]


# judging the simulator's output

GOOD = """\
tb_routed: latest output change 1.0350 ns after its input change, vector 220; each vector held 20.0000 ns
tb_routed: 256 of 256 vectors equal, 0 unequal, 0 unknown
block/tb_routed.v:60: $finish called at 5120000 (1ps)
"""


def test_good_output_passes():
    assert icarus.judge(GOOD, 256) == []


def test_sorry_fails():
    reasons = icarus.judge("sorry: constant selects in always_* processes are not currently supported\n" + GOOD,
                           256)
    assert "Icarus says sorry: a construct is not simulated" in reasons


def test_sdf_error_fails():
    reasons = icarus.judge("SDF ERROR: x.sdf:40: Could not find intermodpath!\n" + GOOD, 256)
    assert "Icarus reports an SDF ERROR: an IOPATH, INTERCONNECT or instance it did not apply" in reasons


def test_unmatched_iopath_text_fails():
    reasons = icarus.judge("SDF ERROR: x.sdf:114: Unable to match ModPath A -> Z in tb_routed.device._38_\n"
                           + GOOD, 256)
    assert ("Icarus did not apply the IOPATH A Z at SDF line 114: no specify path of tb_routed.device._38_ "
            "matches it") in reasons


def test_vector_with_x_fails():
    text = GOOD.replace("256 of 256 vectors equal, 0 unequal, 0 unknown",
                        "255 of 256 vectors equal, 0 unequal, 1 unknown")
    reasons = icarus.judge("unknown: vector 5 A=0 B=5 device GT=0 EQ=x LT=1\n" + text, 256)
    assert "an output reads X or Z: unknown: vector 5 A=0 B=5 device GT=0 EQ=x LT=1" in reasons


def test_count_just_short_fails():
    text = GOOD.replace("256 of 256 vectors equal, 0 unequal", "255 of 256 vectors equal, 1 unequal")
    reasons = icarus.judge("unequal: vector 3 A=0 B=3 device GT=0 EQ=1 LT=1 reference GT=0 EQ=0 LT=1\n" + text,
                           256)
    assert "255 of 256 vectors equal" in reasons


def test_counts_that_do_not_add_up_fail():
    reasons = icarus.judge(GOOD.replace("0 unequal, 0 unknown", "0 unequal, 1 unknown"), 256)
    assert "the summary counts 257 vectors, not 256" in reasons


def test_garbled_summary_fails():
    reasons = icarus.judge(GOOD.replace("256 of 256 vectors equal", "256 of 256 vectors eqaul"), 256)
    assert "the testbench's summary line appears 0 times, not once" in reasons


def test_missing_summary_fails():
    reasons = icarus.judge("\n".join(line for line in GOOD.splitlines() if "vectors equal" not in line), 256)
    assert "the testbench's summary line appears 0 times, not once" in reasons


def test_summary_twice_fails():
    reasons = icarus.judge(GOOD + "tb_routed: 256 of 256 vectors equal, 0 unequal, 0 unknown\n", 256)
    assert "the testbench's summary line appears 2 times, not once" in reasons


def test_output_changing_after_the_read_fails():
    reasons = icarus.judge(GOOD.replace("change 1.0350 ns", "change 21.0000 ns"), 256)
    assert [reason for reason in reasons if "not within the 20.0 ns each vector is held" in reason]


def test_unknown_line_fails():
    reasons = icarus.judge('SDF WARNING: tb.v:37: Unable to open SDF file "x.sdf". Skipping this annotation.\n'
                           + GOOD, 256)
    assert [reason for reason in reasons if reason.startswith("unexpected output: SDF WARNING")]


def test_cond_not_reported_dropped_fails():
    reasons = icarus.judge(GOOD, 256, dropped_lines={203})
    assert [reason for reason in reasons if "did not report the COND of SDF lines [203] dropped" in reason]


def test_cond_reported_dropped_fails():
    reasons = icarus.judge("SDF WARNING: x.sdf:203: COND not supported.\n" + GOOD, 256, dropped_lines={203})
    assert reasons == ["Icarus did not apply the COND IOPATH at SDF line 203: it applies no COND, and the "
                       "IOPATH of the same pins without COND runs in its place"]


# the design's own vectors and outputs

NETLIST = """module small_top (Z,
    Y,
    A,
    OP);
 output Z;
 output [3:0] Y;
 input [3:0] A;
 input OP;

 an_inv_x1 _1_ (.A(OP), .Y(Z));
endmodule
"""


def test_vector_count_other_than_the_designs_fails():
    assert icarus.judge(GOOD, 512) == ["the testbench ran 256 vectors, not the design's 512", "256 of 512 vectors equal"]
    assert icarus.judge(GOOD.replace("256 of 256", "512 of 512"), 256) == [
        "the testbench ran 512 vectors, not the design's 256", "512 of 256 vectors equal"]


def test_ports_in_the_netlists_order():
    ports = icarus.read_ports(NETLIST, "small_top")
    assert [(port.direction, port.name, port.width) for port in ports] == [
        ("output", "Z", 1), ("output", "Y", 4), ("input", "A", 4), ("input", "OP", 1)]


def test_header_takes_the_first_input_as_most_significant():
    text = icarus.header(icarus.read_ports(NETLIST, "small_top"), "small_top", "small")
    assert "localparam integer VECTORS = 32;" in text
    assert ("small_top device (.Z(device_outputs[4]), .Y(device_outputs[3:0]), .A(stimulus[4:1]), "
            ".OP(stimulus[0]));") in text
    assert '`define SHOW_DEVICE "Z=%b Y=%b", device_outputs[4], device_outputs[3:0]' in text


@pytest.mark.parametrize("width, fails", [(14, False), (15, True)])
def test_input_bits_past_the_limit_fail(width, fails):
    # OP and A[width:0]: 16 input bits pass, 17 fail
    netlist = NETLIST.replace("input [3:0] A;", f"input [{width}:0] A;")
    ports = icarus.read_ports(netlist, "small_top")
    if fails:
        with pytest.raises(icarus.Failure, match="17 input bits"):
            icarus.header(ports, "small_top", "small")
    else:
        assert "VECTORS = 65536;" in icarus.header(ports, "small_top", "small")


@pytest.mark.parametrize("netlist, message", [
    (NETLIST.replace("module small_top", "module other_top"), "no module small_top"),
    (NETLIST.replace(" input [3:0] A;\n input OP;\n", ""), "no input"),
    (NETLIST.replace(" output Z;\n output [3:0] Y;\n", ""), "no output"),
])
def test_netlist_without_the_top_or_its_ports_fails(netlist, message):
    with pytest.raises(icarus.Failure, match=message):
        icarus.read_ports(netlist, "small_top")
