"""Latch-up and wide-metal spacing check tests"""

import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from cases.rule_layouts import CASES, RULES, Case, beside, nplus, tie

SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "rules_check.py"
LINE = re.compile(r"^(\S+)  (\S+)\s+(\d+) violations?(?:, worst (.*))?$")


def run_check(*paths):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, paths)],
                            capture_output=True, text=True, timeout=120)
    print(result.stdout, result.stderr)
    return result


def parse(stdout):
    found = {}
    for line in stdout.splitlines():
        match = LINE.match(line)
        if match:
            cell, rule, count, worst = match.groups()
            found[cell, rule] = (int(count), worst)
    return found


# Drawn cases

@pytest.mark.parametrize("case", CASES, ids=lambda case: case.name)
def test_case(tmp_path, case):
    result = run_check(case.write(tmp_path))
    found = parse(result.stdout)

    for rule in RULES:
        assert found[case.name, rule][0] == case.counts.get(rule, 0), rule
    assert (result.returncode != 0) == any(case.counts.values())

    if case.worst:
        rule, *fragments = case.worst
        worst = found[case.name, rule][1]
        for fragment in fragments:
            assert fragment in worst


def test_two_top_cells(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    for name, shapes in (("clean", tie() + nplus(5, 0, 6, 1)),
                         ("spaced", beside("Metal3", 0.5, 0.2, 0.23, 2))):
        cell = layout.create_cell(name)
        for layer, box in shapes:
            cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    path = tmp_path / "two.gds"
    layout.write(str(path))

    result = run_check(path)
    found = parse(result.stdout)
    assert result.returncode != 0
    assert found["clean", "LU.b"][0] == 0
    assert found["spaced", "M3.e"][0] == 1


# Inputs that leave nothing to check

def test_no_arguments_fail():
    result = run_check()
    assert result.returncode != 0
    assert "no GDS file" in result.stderr


def test_missing_file_fails(tmp_path):
    result = run_check(tmp_path / "absent.gds")
    assert result.returncode != 0
    assert "cannot read" in result.stderr


def test_missing_file_beside_clean_one_fails(tmp_path):
    clean = Case("clean_beside_missing", tie() + nplus(5, 0, 6, 1)).write(tmp_path)
    result = run_check(clean, tmp_path / "absent.gds")
    assert result.returncode != 0
    assert parse(result.stdout)["clean_beside_missing", "LU.b"][0] == 0


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    result = run_check(path)
    assert result.returncode != 0
    assert "cannot read" in result.stderr


def test_file_without_top_cell_fails(tmp_path):
    path = tmp_path / "empty.gds"
    db.Layout().write(str(path))
    result = run_check(path)
    assert result.returncode != 0
    assert "no top cell" in result.stderr
