import itertools
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from benches import ROOT
from dualrail import liberty, verilog
from dualrail.liberty import LibertyError

CASE = ROOT / "tests" / "cases" / "verilog_drt__tt_025C_1v80.lib"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
KIT_TT = KIT / "sky130_fd_sc_hd__tt_025C_1v80.lib"
POWER = "-DUSE_POWER_PINS"

# values[2][2] of the case's cell_rise and cell_fall tables; the C2 groups of A also
# hold a table of the edge that their when never produces (0.99 ns)
DELAYS = {
    ("drt__c2_1", "A", "Y"): ("+=>", 0.2131, 0.1872),
    ("drt__c2_1", "B", "Y"): ("+=>", 0.2243, 0.1954),
    ("drt__nor2b_1", "A", "Y"): ("-=>", 0.1415, 0.0736),
    ("drt__nor2b_1", "B", "Y"): ("-=>", 0.1527, 0.0848),
    ("drt__or3b_1", "A", "Y"): ("+=>", 0.1631, 0.1962),
    ("drt__or3b_1", "B", "Y"): ("+=>", 0.1743, 0.2074),
    ("drt__or3b_1", "C", "Y"): ("+=>", 0.1855, 0.2186),
    ("drt__or3dummy_1", "A", "Y"): ("+=>", 0.1567, 0.1898),
    ("syntax_1", "D", "Y"): ("=>", 0.1278, 0.1309),
}

# truth tables written apart from the Liberty functions
TRUTH = {
    "drt__nor2b_1": (("A", "B"), ("Y",), lambda a, b: [int(not (a or b))]),
    "drt__or3b_1": (("A", "B", "C"), ("Y",), lambda a, b, c: [int(a or b or c)]),
    "drt__or3dummy_1": (("A",), ("Y",), lambda a: [a]),
    "syntax_1": (("A", "B", "C", "D"), ("Y",), lambda a, b, c, d: [int((a and not b) or ((c ^ d) and a))]),
    "drt__tiehi_1": ((), ("HI",), lambda: [1]),
}

PATH = re.compile(r"^\s*\((\w+) ([+-]?=>) (\w+)\) = \(([\d.]+), ([\d.]+)\);", re.MULTILINE)


@pytest.fixture(scope="module")
def models(tmp_path_factory):
    folder = tmp_path_factory.mktemp("verilog")
    verilog.write(CASE, folder)
    return folder


def files(folder):
    return sorted(str(path) for path in Path(folder).glob("*.v"))


def simulate(folder, models, bench, *flags):
    """Standard output of a bench module named bench, run with the models and their path delays."""
    (folder / "bench.v").write_text(bench)
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-gspecify", *flags, "-s", "bench",
                               "-o", str(folder / "bench.vvp"), str(folder / "bench.v"), *files(models)],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    run = subprocess.run(["vvp", "-n", str(folder / "bench.vvp")], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    return re.findall(r"^out (\S+)$", run.stdout, re.MULTILINE)


def specify(path):
    return {(path.stem, related, pin): (sense, float(rise), float(fall))
            for related, sense, pin, rise, fall in PATH.findall(path.read_text())}


# files

def test_every_cell_has_a_model(models):
    assert [Path(path).name for path in files(models)] == [
        "drt__c2_1.v", "drt__nor2b_1.v", "drt__or3b_1.v", "drt__or3dummy_1.v", "drt__tap_1.v", "drt__tiehi_1.v",
        "syntax_1.v"]


def test_a_cell_without_signal_pins_has_only_its_supplies(models):
    text = (models / "drt__tap_1.v").read_text()
    header = text.split("module drt__tap_1 (")[1].split(");")[0]
    assert header.split() == ["`ifdef", "USE_POWER_PINS", "VDD,", "VSS,", "VPB,", "VNB", "`endif"]


def test_each_file_names_its_writer_liberty_and_point(models):
    for path in files(models):
        lines = Path(path).read_text().splitlines()
        assert lines[0] == f"// written by dualrail/verilog.py from {CASE.name}"
        assert "index_1[2] and index_2[2]" in lines[1]
        assert "`timescale 1ns / 1ps" in lines and "`celldefine" in lines and "`ifdef USE_POWER_PINS" in lines


@pytest.mark.parametrize("flags", [[], [POWER]], ids=["signal pins", "power pins"])
def test_models_compile(models, tmp_path, flags):
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", *flags, "-o", str(tmp_path / "all.vvp"), *files(models)],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    assert "warning" not in compiled.stderr.lower(), compiled.stderr


def test_output_is_the_same_from_any_folder(tmp_path):
    written = []
    for name in ("one", "two"):
        (tmp_path / name).mkdir()
        copy = tmp_path / name / CASE.name
        copy.write_text(CASE.read_text())
        verilog.write(copy, tmp_path / name / "out")
        written.append({Path(path).name: Path(path).read_bytes() for path in files(tmp_path / name / "out")})
    assert written[0] == written[1]


# delays

def test_specify_delays_are_the_table_entries_at_the_point(models):
    found = {}
    for path in files(models):
        found |= specify(Path(path))
    assert found == DELAYS


def test_c2_delays_in_simulation(models, tmp_path):
    """Each edge of Y follows its last input by that input's delay, so a swapped rise and fall shows."""
    bench = """`timescale 1ns / 1ps
module bench;
    reg A = 0, B = 0;
    wire Y;
    drt__c2_1 dut (.Y(Y), .A(A), .B(B));
    always @(Y) if ($realtime > 5) $display("out %.3f\\nout %b", $realtime, Y);
    initial begin
        #10 A = 1; #10 B = 1; #10 A = 0; #10 B = 0;
        #10 B = 1; #10 A = 1; #10 B = 0; #10 A = 0;
        #10 $finish;
    end
endmodule
"""
    _, a_rise, a_fall = DELAYS["drt__c2_1", "A", "Y"]
    _, b_rise, b_fall = DELAYS["drt__c2_1", "B", "Y"]
    # delays are kept to the models' precision of 1 ps
    edges = [(20 + b_rise, "1"), (40 + b_fall, "0"), (60 + a_rise, "1"), (80 + a_fall, "0")]
    assert simulate(tmp_path, models, bench) == [word for time, level in edges for word in (f"{time:.3f}", level)]


# behaviour

@pytest.mark.parametrize("flags", [[], [POWER]], ids=["signal pins", "power pins"])
def test_c2_sets_resets_and_holds(models, tmp_path, flags):
    supplies = ", .VDD(1'b1), .VSS(1'b0), .VPB(1'b1), .VNB(1'b0)" if flags else ""
    # A B, then Y; x on an input holds Y only where either level of it would
    steps = [
        ("00", "0"), ("10", "0"), ("11", "1"), ("01", "1"), ("11", "1"), ("10", "1"), ("00", "0"),
        ("x0", "0"), ("x1", "x"), ("11", "1"), ("1x", "1"), ("0x", "x"), ("00", "0"), ("0x", "0"),
    ]
    body = "\n".join(f"        {{A, B}} = 2'b{inputs}; #5 $display(\"out %b\", Y);" for inputs, _ in steps)
    bench = f"""`timescale 1ns / 1ps
module bench;
    reg A, B;
    wire Y;
    drt__c2_1 dut (.Y(Y), .A(A), .B(B){supplies});
    initial begin
{body}
        $finish;
    end
endmodule
"""
    assert simulate(tmp_path, models, bench, *flags) == [output for _, output in steps]


def truth_bench(cell, inputs, outputs, function):
    """A bench that steps a cell through every input vector, and the outputs it must print."""
    ports = ", ".join(f".{pin}({pin})" for pin in inputs + outputs)
    declared = f"    reg {', '.join(inputs)};\n" if inputs else ""
    vectors = list(itertools.product((0, 1), repeat=len(inputs)))
    body = "\n".join(f"        {''.join(f'{pin} = {level}; ' for pin, level in zip(inputs, vector))}"
                     f"#1 $display(\"out %b\", {{{', '.join(outputs)}}});" for vector in vectors)
    bench = f"""`timescale 1ns / 1ps
module bench;
{declared}    wire {', '.join(outputs)};
    {cell} dut ({ports});
    initial begin
{body}
        $finish;
    end
endmodule
"""
    return bench, ["".join(map(str, function(*vector))) for vector in vectors]


@pytest.mark.parametrize("cell", sorted(TRUTH))
def test_truth_table(models, tmp_path, cell):
    bench, expected = truth_bench(cell, *TRUTH[cell])
    assert simulate(tmp_path, models, bench) == expected


@pytest.mark.parametrize("text, expected", [
    ("(!A&!B)", lambda a, b, c: not (a or b)),
    ("A+B+C", lambda a, b, c: a or b or c),
    ("A ^ B & C", lambda a, b, c: (a ^ b) and c),
    ("A | B * C", lambda a, b, c: a or (b and c)),
    ("A B' + C", lambda a, b, c: (a and not b) or c),
    ("(A + B)' C", lambda a, b, c: not (a or b) and c),
    ("!A'", lambda a, b, c: a),
    ("!(A ^ B ^ C)", lambda a, b, c: not (a ^ b ^ c)),
    ("1", lambda a, b, c: 1),
    ("A & 0", lambda a, b, c: 0),
])
def test_function_precedence(text, expected):
    tree = verilog.parse_function(text, {"A", "B", "C"})
    for levels in itertools.product((0, 1), repeat=3):
        assert verilog.evaluate(tree, dict(zip("ABC", levels))) == int(expected(*levels)), levels


@pytest.mark.parametrize("text, message", [
    ("A & Z", "names Z, which is not a pin"),
    ("(A | B", "unclosed parenthesis"),
    ("A &", "ends where an operand is expected"),
    ("A ) B", "unexpected"),
    ("A # B", "unexpected"),
])
def test_bad_functions(text, message):
    with pytest.raises(LibertyError, match=re.escape(message)):
        verilog.parse_function(text, {"A", "B"})


# errors

def command(liberty_path, folder):
    return subprocess.run([sys.executable, "-m", "dualrail.verilog", str(liberty_path), str(folder)],
                          cwd=ROOT, capture_output=True, text=True)


def test_missing_liberty(tmp_path):
    run = command(tmp_path / "absent.lib", tmp_path / "out")
    assert run.returncode == 1
    assert "absent.lib: no such Liberty file" in run.stderr


def test_garbled_liberty(tmp_path):
    path = tmp_path / "garbled.lib"
    text = CASE.read_text()
    path.write_text(text[:len(text) // 2])
    run = command(path, tmp_path / "out")
    assert run.returncode == 1
    assert "garbled.lib: " in run.stderr and "ends" in run.stderr
    assert not files(tmp_path / "out")


def test_function_with_an_unknown_pin(tmp_path):
    path = tmp_path / "unknown.lib"
    text = CASE.read_text()
    assert 'function : "(!A&!B)";' in text
    path.write_text(text.replace('function : "(!A&!B)";', 'function : "(!A&!Z)";'))
    run = command(path, tmp_path / "out")
    assert run.returncode == 1
    assert "cell drt__nor2b_1 pin Y" in run.stderr and "names Z, which is not a pin of the cell" in run.stderr
    assert not files(tmp_path / "out")


def test_table_too_small_for_the_point(tmp_path):
    path = tmp_path / "small.lib"
    text = CASE.read_text()
    nor2b = text.index('cell ("drt__nor2b_1")')
    index = 'index_2("0.0005000, 0.0020000, 0.0080000");'
    path.write_text(text[:nor2b] + text[nor2b:].replace(index, 'index_2("0.0005000, 0.0020000");', 1))
    with pytest.raises(LibertyError, match="values are not 3 x 2"):
        verilog.write(path, tmp_path / "out")


# the kit's 7 x 7 tables

@pytest.fixture(scope="module")
def kit_models(tmp_path_factory):
    folder = tmp_path_factory.mktemp("kit")
    names = ("nor2_1", "xor2_1", "maj3_1", "conb_1", "dlclkp_1")
    texts = [liberty.cell_text(KIT_TT, f"sky130_fd_sc_hd__{name}") for name in names]
    header = texts[0][:texts[0].index("cell (")]
    body = "".join(text[len(header):-len("}\n")] for text in texts)
    (folder / "kit.lib").write_text(header + body + "}\n")
    verilog.write(folder / "kit.lib", folder / "out")
    return folder / "out"


def test_kit_tables(kit_models):
    found = {}
    for path in files(kit_models):
        found |= specify(Path(path))
    # values[2][2] of the kit's tables; xor2 has a positive and a negative unate group
    # on each pin, and its path takes the slower of each edge
    assert found[("sky130_fd_sc_hd__nor2_1", "A", "Y")] == ("-=>", 0.0992865, 0.043275)
    assert found[("sky130_fd_sc_hd__xor2_1", "A", "X")] == ("=>", 0.1429507, 0.1561309)
    assert found[("sky130_fd_sc_hd__dlclkp_1", "CLK", "GCLK")] == ("+=>", 0.1267402, 0.1286459)
    assert "load 0.0027814 pF" in (kit_models / "sky130_fd_sc_hd__nor2_1.v").read_text()


@pytest.mark.parametrize("flags", [[], [POWER]], ids=["signal pins", "power pins"])
def test_kit_models_compile(kit_models, tmp_path, flags):
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", *flags, "-o", str(tmp_path / "kit.vvp"),
                               *files(kit_models)], capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr


@pytest.mark.parametrize("slower_first", [True, False], ids=["slower first", "slower second"])
def test_the_slowest_of_two_groups_is_taken(tmp_path, slower_first):
    text = CASE.read_text()
    cell = text.index('cell ("drt__nor2b_1")')
    start = text.index("timing () {", cell)
    end = text.index("timing () {", start + 1)
    group = text[start:end]
    slower = group.replace('"0.1335000, 0.1375000, 0.1415000"', '"1.1335000, 1.1375000, 1.1415000"')
    assert slower != group
    pair = slower + group if slower_first else group + slower
    path = tmp_path / CASE.name
    path.write_text(text[:start] + pair + text[end:])
    verilog.write(path, tmp_path / "out")
    found = specify(tmp_path / "out" / "drt__nor2b_1.v")
    assert found[("drt__nor2b_1", "A", "Y")][1] == pytest.approx(1.1415)


# the added cells, whose test tables are planes in slew and load

ADDED = ROOT / "tests" / "cases" / "added_cells_tt_025C_1v80.lib"

# constant, per ns of slew and ns per pF of each edge's plane, read at the third slew 0.2 ns and load 0.012 pF;
# pins B and C add 1 ps and 2 ps
PLANES = {
    "drt__nor3b_1": ((0.040, 0.30, 20.0), (0.020, 0.20, 8.0)),
    "drt__inv_1": ((0.025, 0.25, 14.0), (0.015, 0.15, 7.0)),
    "drt__inv_2": ((0.022, 0.24, 7.5), (0.014, 0.14, 3.8)),
}
ADDED_TRUTH = {
    "drt__nor3b_1": (("A", "B", "C"), ("Y",), lambda a, b, c: [int(not (a or b or c))]),
    "drt__inv_1": (("A",), ("Y",), lambda a: [1 - a]),
    "drt__inv_2": (("A",), ("Y",), lambda a: [1 - a]),
    "drt__tiehi_1": ((), ("HI",), lambda: [1]),
    "drt__tielo_1": ((), ("LO",), lambda: [0]),
}


@pytest.fixture(scope="module")
def added_models(tmp_path_factory):
    folder = tmp_path_factory.mktemp("added")
    verilog.write(ADDED, folder)
    return folder


def test_added_cells_paths_are_the_planes_at_the_point(added_models):
    expected = {}
    for cell, edges in PLANES.items():
        pins = ("A", "B", "C") if cell == "drt__nor3b_1" else ("A",)
        for offset, pin in enumerate(pins):
            rise, fall = (constant + per_slew * 0.2 + per_load * 0.012 + offset * 0.001
                          for constant, per_slew, per_load in edges)
            expected[(cell, pin, "Y")] = ("-=>", pytest.approx(rise, abs=1e-9), pytest.approx(fall, abs=1e-9))
    found = {}
    for path in files(added_models):
        found |= specify(Path(path))
    assert found == expected


@pytest.mark.parametrize("cell, level", [("drt__tiehi_1", "1"), ("drt__tielo_1", "0")])
def test_ties_drive_a_constant_and_have_no_specify(added_models, cell, level):
    text = (added_models / f"{cell}.v").read_text()
    assert "specify" not in text and "input  A" not in text
    assert re.search(rf"^    buf \w+ \((HI|LO), 1'b{level}\);$", text, re.MULTILINE)


@pytest.mark.parametrize("cell", sorted(ADDED_TRUTH))
def test_added_cells_truth_table(added_models, tmp_path, cell):
    bench, expected = truth_bench(cell, *ADDED_TRUTH[cell])
    assert simulate(tmp_path, added_models, bench) == expected


@pytest.mark.parametrize("flags", [[], [POWER]], ids=["signal pins", "power pins"])
def test_added_models_compile_without_warning(added_models, tmp_path, flags):
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-gspecify", *flags, "-o", str(tmp_path / "all.vvp"),
                               *files(added_models)], capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    assert "warning" not in compiled.stderr.lower(), compiled.stderr


@pytest.mark.parametrize("change, message", [
    ('function : "1";\n            timing () {\n                related_pin : "A";\n            }',
     "related_pin A is not an input pin"),
    ('function : "A";', "names A, which is not a pin of the cell"),
], ids=["arc from no input", "function of no input"])
def test_tie_with_a_phantom_input_fails(tmp_path, change, message):
    text = ADDED.read_text()
    tie = text.index('cell ("drt__tiehi_1")')
    path = tmp_path / ADDED.name
    path.write_text(text[:tie] + text[tie:].replace('function : "1";', change, 1))
    with pytest.raises(LibertyError, match=f"cell drt__tiehi_1 pin HI.*{message}"):
        verilog.write(path, tmp_path / "out")
    assert not files(tmp_path / "out")
