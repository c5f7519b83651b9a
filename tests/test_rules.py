import re

import pytest

from dualrail import rules

def copy_table(tmp_path, old, new):
    text = rules.TABLE.read_text()
    assert old in text
    path = tmp_path / "rules.tcl"
    path.write_text(text.replace(old, new, 1))
    return path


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


def test_garbled_value(tmp_path):
    path = copy_table(tmp_path, "drt::rule site         0.46", "drt::rule site         wide")
    with pytest.raises(rules.RuleError, match=re.escape(str(path))) as error:
        rules.get("site", path)
    assert "'wide' is not a number" in str(error.value)


def test_required_rule_removed(tmp_path):
    path = copy_table(tmp_path, "drt::rule lu_magic", "# drt::rule lu_magic")
    with pytest.raises(rules.RuleError, match=re.escape(str(path))) as error:
        rules.get("site", path)
    assert "lu_magic is not in the rule table" in str(error.value)
