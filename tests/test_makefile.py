# ===========================================================================
# test_makefile.py    Every target that simulates builds what it simulates
# ===========================================================================

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def rules(text):
    """Each rule's prerequisites and recipe lines, by target name."""
    found, current = {}, None
    for line in text.replace("\\\n", " ").splitlines():
        if line.startswith("\t") and current:
            found[current][1].append(line.strip())
            continue
        match = re.match(r"^([A-Za-z0-9_./%-]+)\s*:(?!=)\s*(.*)$", line)
        current = None
        if match and not match[1].startswith("."):
            current = match[1]
            found[current] = (match[2].split(), [])
    return found


def needs(table, target, seen=None):
    """Every target that target depends on, directly or not."""
    seen = set() if seen is None else seen
    for prerequisite in table.get(target, ((), ()))[0]:
        if prerequisite not in seen:
            seen.add(prerequisite)
            needs(table, prerequisite, seen)
    return seen


def simulating(table):
    return [target for target, (_, recipe) in table.items()
            if any(re.search(r"\bsignoff (sim|run)\b", line) for line in recipe)]


def test_every_simulating_target_builds_the_layout_and_the_logic():
    table = rules((ROOT / "Makefile").read_text())
    targets = simulating(table)
    assert "canceller" in targets and "check" in targets
    for target in targets:
        built = needs(table, target)
        assert "layout" in built, f"make {target} simulates the drawn cells without building them"
        assert "rtl" in built, f"make {target} co-simulates the phase generator without building it"


def test_a_target_without_the_layout_is_found():
    table = rules("all: rtl\nrtl:\n\ttrue\nlayout:\n\ttrue\nrun: all\n\tsignoff sim signoff/x.toml a\n")
    assert simulating(table) == ["run"]
    assert "layout" not in needs(table, "run") and "rtl" in needs(table, "run")


def test_an_unreadable_makefile_holds_no_target():
    with pytest.raises(KeyError):
        rules("this is not a rule\n")["canceller"]
