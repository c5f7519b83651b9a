import os
import subprocess
from pathlib import Path

TABLE = Path(__file__).resolve().parent.parent / "layout" / "rules.tcl"

SCRIPT = """
if {[catch {source $env(DRT_RULES)} message]} {
    puts stderr "source: $message"
    exit 1
}
if {[catch {%s} value]} {
    puts stderr "expression: $value"
    exit 1
}
puts $value
exit 0
"""


class RuleError(Exception):
    pass


def evaluate(expression, path=TABLE):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such rule table")
    result = subprocess.run(
        ["tclsh"],
        input=SCRIPT % expression,
        env={**os.environ, "DRT_RULES": str(path)},
        capture_output=True,
        text=True,
    )
    if result.returncode != 0:
        message = result.stderr.strip() or f"tclsh exited with {result.returncode}"
        raise RuleError(f"{path}: {expression}: {message}")
    return result.stdout.strip()


def number(expression, path=TABLE):
    value = evaluate(expression, path)
    try:
        return float(value)
    except ValueError:
        raise RuleError(f"{Path(path)}: {expression} gave '{value}', not a number") from None


def get(name, path=TABLE):
    return number(f"drt::get {name}", path)
