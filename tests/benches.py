import os
import re
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.8


def locked_max(row):
    limits = tomllib.loads((ROOT / "signoff" / "dualrail.limits.toml").read_text())
    return next(spec["max"] for spec in limits["spec"] if spec["name"] == row)


def kit_header(path):
    """The kit's models at tt, as signoff's header gives them to a bench."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
    path.write_text(f"* tt_025C_1v80\n.lib {kit} tt\n.temp 25\n.param vdd={VDD}\n")
    return path


def environment(folder, netlist, header):
    """The environment in which signoff runs a bench command at tt."""
    return {
        **os.environ,
        "SIGNOFF_HEADER": str(header),
        "SIGNOFF_NETLIST": str(netlist),
        "SIGNOFF_VDD": str(VDD),
        "SIGNOFF_DIR": str(folder),
        "SIGNOFF_CORNER": "tt_025C_1v80",
    }


def figures(output):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", output, re.MULTILINE)}
