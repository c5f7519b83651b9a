import pytest

from benches import ROOT, VDD, kit_header
from dualrail import cells, liberty, netlist, settled

NOR3B = ROOT / "tests" / "fixtures" / "extracted_drt__nor3b_1.spice"
CELL = cells.cell("drt__nor3b_1")

# NOR3B's entries at 0.01 ns and 0.0005 pF (ps), as characterised after a set-up edge and a 2 ns wait
# (delay from a rising input, fall transition, delay from a falling input, rise transition)
AFTER_SETUP = {"A": (39.54, 38.32, 68.43, 73.83), "B": (39.27, 39.35, 69.66, 75.27), "C": (39.00, 38.93, 68.89, 74.79)}
# and as this bench measured them from the settled state on the same netlist
SETTLED = {"A": (40.01, 37.62, 74.35, 74.87), "B": (39.73, 38.69, 76.69, 76.80), "C": (39.47, 38.25, 75.68, 75.94)}


def table(kind, value):
    return f'{kind} ("del_1_7_7") {{ index_1("0.01"); index_2("0.0005"); values("{value / 1000:.6f}"); }}'


HEADER = {f"{name}_threshold_pct_{edge}": value for name, value in
          (("input", 50), ("output", 50), ("slew_lower", 20), ("slew_upper", 80)) for edge in ("rise", "fall")}


def library(entries, drop=None, header=HEADER):
    """A library of NOR3B alone with one-entry tables; drop leaves one table of pin C out."""
    timings = []
    for pin, (fall, fall_slew, rise, rise_slew) in entries.items():
        when = "&".join(f"!{other}" for other in "ABC" if other != pin)
        tables = {"cell_fall": fall, "fall_transition": fall_slew, "cell_rise": rise, "rise_transition": rise_slew}
        body = " ".join(table(kind, value) for kind, value in tables.items() if (pin, kind) != drop)
        timings.append(f'timing () {{ related_pin : "{pin}"; timing_sense : "negative_unate"; when : "{when}"; '
                       f'{body} }}')
    attributes = " ".join(f"{name} : {value};" for name, value in header.items())
    return (f'library ("case") {{ {attributes} cell ("drt__nor3b_1") {{ pin ("Y") {{ direction : "output"; '
            + " ".join(timings) + " } } }")


@pytest.fixture(scope="module")
def header(tmp_path_factory):
    return kit_header(tmp_path_factory.mktemp("header") / "tt.spice")


def measure(folder, header, text):
    path = folder / "case.lib"
    path.write_text(text)
    return settled.measure(CELL.name, header, NOR3B, folder, "tt_025C_1v80", VDD, path)


# the allowance

@pytest.mark.parametrize("measured, table, over", [
    (100e-12, 105.1e-12, True), (100e-12, 104.9e-12, False),
    (100e-12, 94.9e-12, True), (100e-12, 95.1e-12, False),
    (20e-12, 22.1e-12, True), (20e-12, 21.9e-12, False), (20e-12, 17.9e-12, True),
])
def test_allowance_is_five_percent_or_two_picoseconds(measured, table, over):
    assert (settled.error_share(measured, table) > 1) == over


@pytest.mark.parametrize("measured", [0.0, -1e-12, float("nan")])
def test_measured_figure_that_is_no_time_fails(measured):
    with pytest.raises(settled.BenchError):
        settled.error_share(measured, 1e-12)


@pytest.mark.parametrize("shares", [{"first": 0.4, "second": 1.2}, {"first": 1.2, "second": 0.4}])
def test_worst_takes_the_largest_share(shares):
    assert settled.worst(shares)[0] == 1.2
    assert shares[settled.worst(shares)[1]] == 1.2


def test_worst_of_nothing_fails():
    with pytest.raises(settled.BenchError):
        settled.worst({})


# conditions

def test_side_levels_of_a_condition():
    assert settled.side_levels(CELL, "A", "!B&!C") == (("B", 0), ("C", 0))
    assert settled.side_levels(CELL, "B", "A & !C") == (("A", 1), ("C", 0))
    assert settled.side_levels(cells.cell("drt__or3dummy_1"), "A", None) == ()


@pytest.mark.parametrize("pin, when", [("A", "!B"), ("A", "!B&!D"), ("A", "!B|!C"), ("A", None), ("A", "!A&!B&!C")])
def test_condition_that_leaves_an_input_open_fails(pin, when):
    with pytest.raises(settled.BenchError):
        settled.side_levels(CELL, pin, when)


def test_condition_on_a_single_input_cell_fails():
    with pytest.raises(settled.BenchError):
        settled.side_levels(cells.cell("drt__or3dummy_1"), "A", "!B")


# thresholds

def test_thresholds_of_the_library():
    found = settled.thresholds(liberty.parse(library(SETTLED, header={**HEADER, "slew_upper_threshold_pct_fall": 70})))
    assert (found.input["rise"], found.output["fall"], found.low["rise"]) == (0.5, 0.5, 0.2)
    assert (found.high["rise"], found.high["fall"]) == (0.8, 0.7)


def test_ramp_follows_the_slew_thresholds():
    header = {**HEADER, "slew_lower_threshold_pct_fall": 30, "slew_upper_threshold_pct_fall": 70}
    text = library(SETTLED, header=header)
    planned = settled.points(liberty.parse(text), CELL)
    deck = settled.deck(CELL, netlist.read(NOR3B, CELL.name), NOR3B, NOR3B, planned, VDD,
                        settled.thresholds(liberty.parse(text)))
    falling = next(number for number, point in enumerate(planned) if not point.rise)
    rising = next(number for number, point in enumerate(planned) if point.rise)
    ends = [float(line.split()[-3]) for line in deck.splitlines() if line.startswith("alter @vinput_")
            and len(line.split()) == 11]
    # each point alters three sources, and only the moving one has a ramp
    assert ends[falling] - settled.LEAD == pytest.approx(0.01e-9 / 0.4)
    assert ends[rising] - settled.LEAD == pytest.approx(0.01e-9 / 0.6)


@pytest.mark.parametrize("name, value", [("input_threshold_pct_rise", None), ("output_threshold_pct_fall", 100),
                                         ("slew_lower_threshold_pct_rise", 80), ("slew_upper_threshold_pct_fall", "x"),
                                         ("slew_derate_from_library", 0.5), ("slew_derate_from_library", "x")])
def test_thresholds_that_do_not_fit_fail(name, value):
    header = {key: item for key, item in {**HEADER, name: value}.items() if item is not None}
    with pytest.raises((settled.BenchError, liberty.LibertyError)):
        settled.thresholds(liberty.parse(library(SETTLED, header=header)))


# tables

def test_one_entry_tables_give_one_point_each():
    found = settled.points(liberty.parse(library(SETTLED)), CELL)
    assert len(found) == 12
    rise = next(point for point in found if point.pin == "B" and point.kind == "cell_rise")
    assert (rise.rise, rise.output_rise, rise.side) == (False, True, (("A", 0), ("C", 0)))
    assert rise.table == pytest.approx(76.69e-12)


def test_missing_table_fails():
    with pytest.raises(settled.BenchError, match="rise_transition"):
        settled.points(liberty.parse(library(SETTLED, drop=("C", "rise_transition"))), CELL)


def test_table_that_does_not_fit_its_index_fails():
    text = library(SETTLED).replace('values("0.076690")', 'values("0.076690, 0.08")', 1)
    with pytest.raises(settled.BenchError, match="does not fit"):
        settled.points(liberty.parse(text), CELL)


def test_garbled_library_fails(tmp_path, header):
    with pytest.raises(liberty.LibertyError):
        measure(tmp_path, header, library(SETTLED)[:-3])


def test_missing_library_fails(tmp_path, header):
    with pytest.raises(liberty.LibertyError):
        settled.measure(CELL.name, header, NOR3B, tmp_path, "tt_025C_1v80", VDD, tmp_path / "none.lib")


def test_cell_that_holds_a_state_fails(tmp_path, header):
    with pytest.raises(settled.BenchError, match="holds a state"):
        settled.measure("drt__c2_1", header, NOR3B, tmp_path, "tt_025C_1v80", VDD, tmp_path / "none.lib")


# the log

def log(planned):
    return "\n".join(f"point{number} 40e-12 {VDD * (not point.output_rise)} {VDD * point.output_rise}"
                     for number, point in enumerate(planned))


def test_log_of_every_point_is_read():
    planned = settled.points(liberty.parse(library(SETTLED)), CELL)
    assert len(settled.results(log(planned), planned, VDD)) == 12


def test_point_missing_from_the_log_fails():
    planned = settled.points(liberty.parse(library(SETTLED)), CELL)
    with pytest.raises(settled.BenchError, match="printed nothing"):
        settled.results(log(planned[:-1]), planned, VDD)


def test_failed_measure_in_the_log_fails():
    planned = settled.points(liberty.parse(library(SETTLED)), CELL)[:1]
    with pytest.raises(settled.BenchError, match="unreadable"):
        settled.results("point0 $&found0 0 1.8", planned, VDD)


@pytest.mark.parametrize("before, after", [(0.5, 0.0), (VDD, 0.1)])
def test_output_away_from_its_rails_fails(before, after):
    planned = [point for point in settled.points(liberty.parse(library(SETTLED)), CELL) if not point.output_rise]
    with pytest.raises(settled.BenchError, match="the output goes"):
        settled.results(f"point0 40e-12 {before} {after}", planned[:1], VDD)


# ngspice

@pytest.fixture(scope="module")
def measured(tmp_path_factory, header):
    return measure(tmp_path_factory.mktemp("settled"), header, library(SETTLED))


def test_tables_from_the_settled_state_pass(measured):
    assert len(measured) == 12
    assert all(share < 0.1 for _, share in measured.values())


def test_tables_set_up_with_a_short_wait_fail(measured):
    kinds = ["cell_fall", "fall_transition", "cell_rise", "rise_transition"]
    shares = {point: settled.error_share(found, AFTER_SETUP[point.pin][kinds.index(point.kind)] * 1e-12)
              for point, (found, _) in measured.items()}
    share, point = settled.worst(shares)
    assert share > 1
    assert (point.pin, point.kind) == ("B", "cell_rise")
