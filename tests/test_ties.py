import math
import os
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from benches import ROOT, environment, figures, kit_header
from dualrail import ties

CASES = ROOT / "tests" / "cases"
FIXTURES = ROOT / "tests" / "fixtures"
HEADER = CASES / "tap_header.spice"
GDS = ROOT / "build" / "gds" / "drt__tap_1.gds"
MAGICRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"

# most that a tied port may read, the bound of the tap's own rows
LIMIT = next(spec["max"] for spec in tomllib.loads((ROOT / "signoff" / "dualrail.toml").read_text())["spec"]
             if spec["name"] == "nwell_tie_tap")

# ext2spice lvs alone merges each shorted pair of ports into one (tap_merged.spice), so the short
# is written as a 0 V source instead, which keeps all four ports.
EXTRACT = """crashbackups stop
drc off
gds read {gds}
load drt__tap_1
{cut}select top cell
extract do local
extract no resistance
extract all
ext2spice lvs
ext2spice short voltage
ext2spice cthresh 0
ext2spice -o drt__tap_1.spice
quit -noprompt
"""

# Magic reads the licon over the n-tap as nsc, so erasing nsc removes that contact from the GDS.
CUT = "box -100um -100um 100um 100um\nerase nsc\n"


def bench(folder, netlist_path, header=HEADER, cell="drt__tap_1"):
    result = subprocess.run([sys.executable, "-m", "dualrail.ties", cell], cwd=ROOT,
                            env=environment(folder, netlist_path, header), capture_output=True, text=True)
    return result.stdout, result.stderr, result.returncode


def ohms(folder, netlist_path, header=HEADER):
    out, error, status = bench(folder, netlist_path, header)
    assert status == 0, error
    found = figures(out)
    assert set(found) == {"vpb_vdd_ohm", "vnb_vss_ohm"}
    return found


# hand-written netlists

def test_ports_on_their_rails_read_zero(tmp_path):
    assert ohms(tmp_path, CASES / "tap_joined.spice") == {"vpb_vdd_ohm": 0, "vnb_vss_ohm": 0}


def test_resistors_read_their_value(tmp_path):
    found = ohms(tmp_path, CASES / "tap_resistor.spice")
    assert found["vpb_vdd_ohm"] == pytest.approx(10, rel=1e-5)
    assert found["vnb_vss_ohm"] == pytest.approx(47, rel=1e-5)


def test_limit_edge(tmp_path):
    found = ohms(tmp_path, CASES / "tap_near_limit.spice")
    assert found["vpb_vdd_ohm"] == pytest.approx(99.9, rel=1e-5)
    assert found["vpb_vdd_ohm"] <= LIMIT
    assert found["vnb_vss_ohm"] == pytest.approx(100.1, rel=1e-5)
    assert found["vnb_vss_ohm"] > LIMIT


def test_floating_well_reads_open(tmp_path):
    found = ohms(tmp_path, CASES / "tap_vpb_open.spice")
    assert found["vpb_vdd_ohm"] == pytest.approx(ties.OPEN, rel=1e-4)
    assert found["vpb_vdd_ohm"] > LIMIT
    assert found["vnb_vss_ohm"] == 0


# signoff extract writes VPB and VNB into the port list and joins them to nothing
def test_signoff_netlist_reads_open(tmp_path):
    found = ohms(tmp_path, FIXTURES / "extracted_drt__tap_1.spice")
    assert found["vpb_vdd_ohm"] == pytest.approx(ties.OPEN, rel=1e-4)
    assert found["vnb_vss_ohm"] == pytest.approx(ties.OPEN, rel=1e-4)


@pytest.mark.parametrize("case, reason", [
    ("tap_missing.spice", "no such netlist"),
    ("tap_garbled.spice", "ngspice failed"),
    ("tap_unclosed.spice", "has no .ends"),
    ("tap_merged.spice", "ports VDD VNB missing"),
    ("tap_crossed.spice", "so another net holds it"),
])
def test_bench_fails_on_netlist(tmp_path, case, reason):
    out, error, status = bench(tmp_path, CASES / case)
    assert status == 1
    assert reason in error
    assert "_ohm" not in out


def test_bench_fails_on_unknown_cell(tmp_path):
    out, error, status = bench(tmp_path, CASES / "tap_joined.spice", cell="drt__tap_2")
    assert status == 1
    assert "no .subckt drt__tap_2" in error
    assert "_ohm" not in out


def test_bench_fails_outside_signoff():
    bare = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "dualrail.ties", "drt__tap_1"], cwd=ROOT,
                            env=bare, capture_output=True, text=True)
    assert result.returncode == 1
    assert "not run by signoff" in result.stderr


# readings

def test_resistance_takes_out_the_shunt():
    level, across = 1.79, -0.01
    amps = across / 10
    series = (amps + level / ties.SHUNT) * ties.SERIES
    assert ties.resistance(level, across, series, "VPB") == pytest.approx(10, rel=1e-12)


@pytest.mark.parametrize("level, across, series", [
    (1.79, -0.01, math.nan),
    (0.0, 0.0, 0.0),
    (0.009, -1.79, 1.79),
])
def test_resistance_refuses(level, across, series):
    with pytest.raises(ties.MeasurementError):
        ties.resistance(level, across, series, "VPB")


def test_readings_need_every_value():
    log = "vpb_level = 1.79\nvpb_across = -0.01\nvpb_series = -0.00999\nvnb_level = 0.01\nvnb_across = 0.01\n"
    with pytest.raises(ties.MeasurementError, match="vnb_series"):
        ties.readings(log)


# Magic's own extraction of the drawn tap

def magic_extract(folder, cut=""):
    folder.mkdir()
    (folder / "extract.tcl").write_text(EXTRACT.format(gds=GDS, cut=cut))
    with open(folder / "magic.log", "w") as log:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), "extract.tcl"], cwd=folder,
                       stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT)

    # magic's exit status can't be trusted, so its files are checked instead
    for name in ("drt__tap_1.ext", "drt__tap_1.spice"):
        assert (folder / name).is_file(), f"magic wrote no {name}; log in {folder / 'magic.log'}"
    return folder


def same_node(ext, first, second):
    """Whether the .ext file's equiv lines put the two labels on one node."""
    groups = {}
    for line in ext.read_text().splitlines():
        words = line.split()
        if words[:1] == ["equiv"] and len(words) == 3:
            one, other = (groups.setdefault(word.strip('"'), {word.strip('"')}) for word in words[1:])
            if one is not other:
                one |= other
                for name in other:
                    groups[name] = one
    return second in groups.get(first, ())


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    if not GDS.is_file():
        pytest.fail(f"{GDS} is missing; make builds it")
    folder = tmp_path_factory.mktemp("magic")
    return {"drawn": magic_extract(folder / "drawn"), "cut": magic_extract(folder / "cut", CUT)}


@pytest.fixture(scope="module")
def header(tmp_path_factory):
    return kit_header(tmp_path_factory.mktemp("header") / "tt.spice")


def test_magic_ties_both_wells(tmp_path, extracted, header):
    folder = extracted["drawn"]
    assert same_node(folder / "drt__tap_1.ext", "VPB", "VDD")
    assert same_node(folder / "drt__tap_1.ext", "VNB", "VSS")
    found = ohms(tmp_path, folder / "drt__tap_1.spice", header)
    assert found["vpb_vdd_ohm"] <= LIMIT
    assert found["vnb_vss_ohm"] <= LIMIT


def test_magic_without_ntap_contact_is_refused(tmp_path, extracted):
    folder = extracted["cut"]
    assert not same_node(folder / "drt__tap_1.ext", "VPB", "VDD")
    assert same_node(folder / "drt__tap_1.ext", "VNB", "VSS")
    found = ohms(tmp_path, folder / "drt__tap_1.spice")
    assert found["vpb_vdd_ohm"] > LIMIT
    assert found["vnb_vss_ohm"] <= LIMIT
