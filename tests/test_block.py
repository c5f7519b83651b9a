import itertools

import pytest

from benches import ROOT
from dualrail import block
from dualrail.block import BlockError

BLOCK = ROOT / "flow" / "block.v"
CONFIG = ROOT / "signoff" / "dualrail.toml"
LEF = ROOT / "lef"
CASES = ROOT / "tests" / "cases"

# next level of each cell's output from its input levels and its present output
LOGIC = {
    "drt__c2_1": lambda pins, held: 1 if pins["A"] and pins["B"] else held if pins["A"] or pins["B"] else 0,
    "drt__or3b_1": lambda pins, held: int(pins["A"] or pins["B"] or pins["C"]),
    "drt__or3dummy_1": lambda pins, held: pins["A"],
    "drt__nor2b_1": lambda pins, held: int(not (pins["A"] or pins["B"])),
    "drt__nor3b_1": lambda pins, held: int(not (pins["A"] or pins["B"] or pins["C"])),
    "drt__inv_1": lambda pins, held: int(not pins["A"]),
    "drt__inv_2": lambda pins, held: int(not pins["A"]),
    "drt__tiehi_1": lambda pins, held: 1,
    "drt__tielo_1": lambda pins, held: 0,
}
OUTPUTS = ("Y", "HI", "LO")

NULL = {"y0": 0, "y1": 0, "empty": 1}


def variant(tmp_path, *edits):
    """A copy of flow/block.v with each (old, new) edit made once."""
    text = BLOCK.read_text()
    for old, new in edits:
        assert text.count(old) == 1, f"{old!r} is not once in {BLOCK}"
        text = text.replace(old, new)
    path = tmp_path / "block.v"
    path.write_text(text)
    return path


def settle(network, levels):
    """Levels once no Y changes any more."""
    levels = dict(levels)
    for _ in range(len(network.instances) + 1):
        changed = False
        for instance in network.instances:
            inputs = {pin: levels[bit] for pin, bit in instance.pins.items() if pin not in OUTPUTS}
            output = next(bit for pin, bit in instance.pins.items() if pin in OUTPUTS)
            level = LOGIC[instance.master](inputs, levels[output])
            changed = changed or level != levels[output]
            levels[output] = level
        if not changed:
            return levels
    raise AssertionError("the network does not settle")


def wrong_outputs(network):
    """Every output that differs from the secured NAND, for each bit and code from NULL and back."""
    width = network.ports["a0"].width
    nets = [*network.ports.values(), *network.wires.values()]
    rails = [f"{rail}[{i}]" for rail in ("a0", "a1", "b0", "b1") for i in range(width)]
    errors = []

    def compare(levels, wanted, where):
        for i in range(width):
            for port, level in wanted(i).items():
                if levels[f"{port}[{i}]"] != level:
                    errors.append(f"{where}: {port}[{i}] = {levels[f'{port}[{i}]']}, not {level}")
        # the single outputs of the cells that no slice uses
        single = {"valid": 1 - levels["empty[1]"], "fired": levels["y1[0]"], "one": 1, "zero": 0}
        for port, level in single.items():
            if levels[port] != level:
                errors.append(f"{where}: {port} = {levels[port]}, not {level}")

    null = settle(network, {bit: 0 for net in nets for bit in net.bits()})
    compare(null, lambda i: NULL, "NULL")

    for i, (a, b) in itertools.product(range(width), itertools.product((0, 1), repeat=2)):
        where = f"bit {i}, code ({a}, {b})"
        levels = settle(network, {**null, f"a{a}[{i}]": 1, f"b{b}[{i}]": 1})
        nand = int(not (a and b))
        compare(levels, lambda j: {"y1": nand, "y0": 1 - nand, "empty": 0} if j == i else NULL, where)
        high = [instance.name for instance in network.instances
                if instance.master == "drt__c2_1" and levels[instance.pins["Y"]]]
        if len(high) != 1:
            errors.append(f"{where}: C-elements at 1 are {high}, where one should be")

        levels = settle(network, {**levels, **{rail: 0 for rail in rails}})
        compare(levels, lambda j: NULL, f"{where}, back to NULL")
    return errors


def test_block_passes():
    assert block.check(BLOCK, CONFIG, LEF) == []


def test_main_passes(monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    assert block.main([]) == 0
    assert capsys.readouterr().out == (
        "flow/block.v: 33 instances of 9 cells, every row cell placed by the netlist or the flow\n")


def test_main_fails_on_garbled_netlist(capsys):
    assert block.main(["--netlist", str(CASES / "block_positional.v"), "--config", str(CONFIG),
                       "--lef-dir", str(LEF)]) == 1
    assert capsys.readouterr().err.startswith("block: ")


def test_missing_cell_is_named(tmp_path):
    lines = BLOCK.read_text().splitlines(keepends=True)
    kept = [line for line in lines if not line.strip().startswith("drt__nor2b_1 ")]
    assert len(kept) < len(lines)
    path = tmp_path / "block.v"
    path.write_text("".join(kept))
    assert "drt__nor2b_1: row cell with no instance" in block.check(path, CONFIG, LEF)


def test_extra_row_cell_is_required():
    assert block.check(BLOCK, CASES / "block_spare_row.toml", LEF) == ["drt__spare_1: row cell with no instance"]


def test_cell_off_the_rows_is_not_required():
    assert "drt__spare_1" not in block.row_cells(CASES / "block_spare_off.toml")
    assert block.check(BLOCK, CASES / "block_spare_off.toml", LEF) == []


@pytest.mark.parametrize("name", ["block_garbled.toml", "block_absent.toml"])
def test_unreadable_config_raises(name):
    with pytest.raises(BlockError, match=name):
        block.row_cells(CASES / name)


@pytest.mark.parametrize("name, line", [
    ("block_no_endmodule.v", 5),
    ("block_positional.v", 5),
    ("block_unbalanced.v", 5),
    ("block_undeclared.v", 5),
    ("block_out_of_range.v", 6),
    ("block_instance_twice.v", 6),
    ("block_no_semicolon.v", 5),
    ("block_two_modules.v", 8),
    ("block_pin_twice.v", 5),
    ("block_port_no_direction.v", 1),
    ("block_not_a_port.v", 3),
])
def test_garbled_netlist_raises(name, line):
    with pytest.raises(BlockError, match=rf"{name}:{line}: "):
        block.read(CASES / name)


@pytest.mark.parametrize("name", ["block_empty.v", "block_absent.v"])
def test_empty_or_missing_netlist_raises(name):
    with pytest.raises(BlockError, match=name):
        block.read(CASES / name)


WIRING = {
    "two_drivers": ([(".B(b1[0]), .Y(c01[0])", ".B(b1[0]), .Y(c00[0])")],
                    "c00[0]: 2 drivers, s0_c00.Y, s0_c01.Y"),
    "undriven": ([("wire [3:0] c00, c01, c10, c11;", "wire [3:0] c00, c01, c10, c11;\n  wire loose;"),
                  ("s0_or (.A(c00[0]), .B(c01[0])", "s0_or (.A(c00[0]), .B(loose)")],
                 "loose: no driver"),
    "pin_missing": ([("s0_dummy (.A(c11[0]), .Y(y0[0]))", "s0_dummy (.Y(y0[0]))")],
                    "s0_dummy: pin A of drt__or3dummy_1 is not connected"),
    "unknown_pin": ([("s0_dummy (.A(c11[0]), .Y(y0[0]))", "s0_dummy (.A(c11[0]), .D(c11[0]), .Y(y0[0]))")],
                    "s0_dummy: drt__or3dummy_1 has no pin D"),
    "tap": ([("\nendmodule", "  drt__tap_1 tap0 ();\nendmodule")],
            "tap0: drt__tap_1 is placed by tapcell in the flow, so the netlist must not hold it"),
    "foreign_cell": ([("drt__or3dummy_1 s0_dummy", "drt__buf_1 s0_dummy")],
                     "s0_dummy: drt__buf_1 is not a cell of the library"),
}


@pytest.mark.parametrize("edits, problem", WIRING.values(), ids=WIRING.keys())
def test_wiring_problem(tmp_path, edits, problem):
    assert problem in block.check(variant(tmp_path, *edits), CONFIG, LEF)


def test_block_computes_secured_nand():
    assert wrong_outputs(block.read(BLOCK)) == []


def test_swapped_rail_is_caught(tmp_path):
    path = variant(tmp_path, ("s0_c00 (.A(a0[0]), .B(b0[0])", "s0_c00 (.A(a0[0]), .B(b1[0])"))
    assert "bit 0, code (0, 0): y1[0] = 0, not 1" in wrong_outputs(block.read(path))


def test_lef_pins():
    assert block.lef_pins(LEF / "drt__or3b_1.lef", "drt__or3b_1") == {
        "A": "INPUT", "B": "INPUT", "C": "INPUT", "Y": "OUTPUT"}


def test_pin_without_direction_raises():
    with pytest.raises(BlockError, match="pin B of drt__c2_1 has no DIRECTION"):
        block.lef_pins(CASES / "block_pin_no_direction.lef", "drt__c2_1")


def test_flow_inserts_the_cells_that_the_netlist_leaves_out():
    script = (ROOT / "flow" / "block.tcl").read_text()
    tap = next(name for name, command in block.INSERTED.items() if command == "tapcell")
    fill = next(name for name, command in block.INSERTED.items() if command == "filler_placement")
    assert f"-tapcell_master {tap} -endcap_master {tap}" in script
    assert f"filler_placement {fill}\n" in script
