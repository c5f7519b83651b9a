import os
import re
import subprocess
from pathlib import Path

import numpy

ERROR = re.compile(r"^\s*(error|fatal)\b|could not find|simulation interrupted|no simulations run|timestep too small",
                   re.IGNORECASE | re.MULTILINE)


class SpiceError(Exception):
    pass


def corner():
    """The corner that signoff runs a bench command at, from its environment."""
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_DIR", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SpiceError(f"not run by signoff: {' '.join(missing)} unset")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        raise SpiceError(f"SIGNOFF_VDD '{os.environ['SIGNOFF_VDD']}' is not a number") from None
    return {
        "header": Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
        "vdd": vdd,
        "folder": Path(os.environ["SIGNOFF_DIR"]),
        "name": os.environ["SIGNOFF_CORNER"],
    }


def run(deck, folder, name):
    """Run one ngspice process on one thread; fails on any error in its log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    path.write_text(deck)
    environment = {**os.environ, "OMP_NUM_THREADS": "1"}
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                                env=environment)
    text = log.read_text()
    if result.returncode != 0 or ERROR.search(text):
        found = ERROR.search(text)
        reason = found.group(0).strip() if found else f"exit status {result.returncode}"
        raise SpiceError(f"ngspice failed on {path}: {reason} (log in {log})")
    return text


def table(path, columns):
    """Columns of a wrdata file written with wr_singlescale, time first."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path}: ngspice wrote no data")
    try:
        data = numpy.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SpiceError(f"{path}: {error}") from None
    if data.shape[1] != columns + 1 or len(data) < 2:
        raise SpiceError(f"{path}: {data.shape[1]} columns and {len(data)} rows, expected {columns + 1} columns")
    return data
