# run from the project root as PYTHONPATH=. build/venv/bin/python tests/cases/make_added_cells.py
# test Liberty of the five added cells in characterise.py's own format, 3 x 3 tables whose
# figures are planes in slew and load, so that any point inside the index is known by hand
import shutil
import tempfile
from pathlib import Path

from dualrail import characterise
from dualrail.characterise import EVENTS, STATES

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"
INDEX = {
    "tt_025C_1v80": ((0.01, 0.06, 0.2), (0.0005, 0.005, 0.012), 1.0),
    "ss_100C_1v60": ((0.01, 0.1, 0.3), (0.0005, 0.006, 0.015), 1.7),
}
# (constant ns, per ns of slew, ns per pF) for delay and transition, by cell and output edge
PLANES = {
    "drt__nor3b_1": {True: (0.040, 0.30, 20.0), False: (0.020, 0.20, 8.0)},
    "drt__inv_1": {True: (0.025, 0.25, 14.0), False: (0.015, 0.15, 7.0)},
    "drt__inv_2": {True: (0.022, 0.24, 7.5), False: (0.014, 0.14, 3.8)},
}
PIN_STEP = {"A": 0.0, "B": 0.001, "C": 0.002}
TIES = {"drt__tiehi_1": 1.2e-12, "drt__tielo_1": 1.5e-12}
SIZES = {"drt__nor3b_1": 9, "drt__inv_1": 3, "drt__inv_2": 3, "drt__tiehi_1": 3, "drt__tielo_1": 3}
HEADER = ("/* written by tests/cases/make_added_cells.py: characterise.py's format cut to 3 x 3 tables, "
          "with made-up figures that are planes in slew and load */")


def plane(coefficients, slew, load, scale, offset=0.0):
    constant, per_slew, per_load = coefficients
    return (constant * scale + offset + per_slew * slew + per_load * load)


def result(cell, corner):
    slews, loads, scale = INDEX[corner]
    if cell in TIES:
        return {"cell": cell, "corner": corner, "slews": [], "loads": [], "events": {},
                "leakage": {None: TIES[cell] * scale}}
    events = {}
    for event in EVENTS[cell]:
        offset = PIN_STEP[event.pin]
        points = []
        for slew in slews:
            for load in loads:
                delay = plane(PLANES[cell][event.output], slew, load, scale, offset)
                points.append((slew * 1e-9, load * 1e-12, {
                    "delay": delay * 1e-9,
                    "transition": 0.8 * delay * 1e-9,
                    "energy": (0.002 + 0.001 * scale + 0.01 * slew + 0.05 * load + offset) * 1e-12,
                    "capacitance": (0.0015 + offset / 10) * 1e-12,
                }))
        events[event] = points
    leakage = {state.when: (2e-12 + 1e-12 * number) * scale for number, state in enumerate(STATES[cell])}
    return {"cell": cell, "corner": corner, "slews": list(slews), "loads": list(loads), "events": events,
            "leakage": leakage}


def lef(cell, sites):
    return f"MACRO {cell}\n  SIZE {sites * 0.46:.3f} BY 4.080 ;\nEND {cell}\n"


def main():
    folder = CASES / "added_cells_lef"
    folder.mkdir(exist_ok=True)
    for cell, sites in SIZES.items():
        (folder / f"{cell}.lef").write_text(lef(cell, sites))
    with tempfile.TemporaryDirectory() as scratch:
        for path in folder.glob("*.lef"):
            shutil.copy(path, scratch)
        for cell in characterise.PHYSICAL:
            shutil.copy(ROOT / "lef" / f"{cell}.lef", scratch)
        for corner in INDEX:
            text = characterise.library(corner, [result(cell, corner) for cell in SIZES], scratch)
            lines = text.splitlines()
            (CASES / f"added_cells_{corner}.lib").write_text("\n".join([HEADER] + lines[1:]) + "\n")


if __name__ == "__main__":
    main()
