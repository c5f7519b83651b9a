import re
from pathlib import Path

import pytest

from dualrail import rules

CASES = Path(__file__).parent / "cases"


def test_table_reads():
    assert rules.get("site") == pytest.approx(0.46)
    assert rules.number("drt::tap_reach") == pytest.approx(14.9 - 0.46)
    assert rules.number("drt::tap_distance_sites").is_integer()


@pytest.mark.parametrize("width", ["0.415", "0.36"])
def test_narrow_device_refused(width):
    with pytest.raises(rules.RuleError, match="below the least width"):
        rules.evaluate(f"drt::check_width {width}")


def test_least_width_accepted():
    assert rules.number("drt::check_width 0.42") == pytest.approx(0.42)


def test_text_is_not_a_number():
    with pytest.raises(rules.RuleError, match="not a number"):
        rules.number("string cat wide")


def test_missing_table(tmp_path):
    path = tmp_path / "rules.tcl"
    with pytest.raises(rules.RuleError, match=re.escape(str(path))):
        rules.get("site", path)


def test_garbled_value():
    path = CASES / "rules_garbled.tcl"
    with pytest.raises(rules.RuleError, match=re.escape(str(path))) as error:
        rules.get("site", path)
    assert "'wide' is not a number" in str(error.value)


def test_required_rule_removed():
    path = CASES / "rules_without_lu_magic.tcl"
    with pytest.raises(rules.RuleError, match=re.escape(str(path))) as error:
        rules.get("site", path)
    assert "lu_magic is not in the rule table" in str(error.value)
