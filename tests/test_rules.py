#-------------------------------------------------------------------------------
# test_rules.py  latch-up and wide-line checks on drawn cases
#-------------------------------------------------------------------------------
import importlib.util
import random
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "check_rules.py"

spec = importlib.util.spec_from_file_location("rule_layouts", Path(__file__).parent / "cases" / "rule_layouts.py")
rule_layouts = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rule_layouts)

RULES = ["LU.b", "M1.e", "M1.f", "M2.e", "M2.f", "M3.e", "M3.f",
         "M4.e", "M4.f", "M5.e", "M5.f", "TM2.bR"]
LINE  = re.compile(r"^(\S+)\s+(\S+)\s+violations (\d+)")


def check(*paths):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, paths)],
                          capture_output=True, text=True, timeout=120)


def counts(output):
    found = {}
    for line in output.splitlines():
        match = LINE.match(line)
        if match:
            rule, cell, count = match.groups()
            found.setdefault(cell, {})[rule] = int(count)
    return found


# ------------------------------------------------------------------------------
# Every case in one run, as make rules calls it
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def results(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rule_layouts")
    paths = [rule_layouts.write(case, folder) for case in rule_layouts.CASES]
    run = check(*paths)
    assert "ERROR" not in run.stdout, run.stdout
    return run, counts(run.stdout)


@pytest.mark.parametrize("case", rule_layouts.CASES, ids=[c["name"] for c in rule_layouts.CASES])
def test_case(case, results):
    _, found = results
    assert case["name"] in found, "no line for %s" % case["name"]
    expected = {rule: case["expect"].get(rule, 0) for rule in RULES}
    assert found[case["name"]] == expected


def test_any_violation_fails(results):
    run, _ = results
    assert run.returncode == 1


# ------------------------------------------------------------------------------
# Exit status
# ------------------------------------------------------------------------------

def clean_cases():
    return [case for case in rule_layouts.CASES if not case["expect"]]


def test_clean_passes(tmp_path):
    paths = [rule_layouts.write(case, tmp_path) for case in clean_cases()]
    run = check(*paths)
    assert run.returncode == 0, run.stdout
    assert len(counts(run.stdout)) == len(paths)


def test_worst_place_printed(tmp_path):
    case = next(case for case in rule_layouts.CASES if case["name"] == "lu_tie_21")
    run = check(rule_layouts.write(case, tmp_path))
    assert re.search(r"LU\.b .* worst 21\.0\d um", run.stdout), run.stdout
    case = next(case for case in rule_layouts.CASES if case["name"] == "m1_gap_021")
    run = check(rule_layouts.write(case, tmp_path))
    assert re.search(r"M1\.e .* worst space 0\.210 um", run.stdout), run.stdout


def test_no_file_fails():
    assert check().returncode != 0


def test_missing_file_fails(tmp_path):
    good = rule_layouts.write(clean_cases()[0], tmp_path)
    run = check(good, tmp_path / "absent.gds")
    assert run.returncode != 0
    assert "absent.gds" in run.stdout + run.stderr


def test_garbled_file_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(random.Random(7).randbytes(4096))
    assert check(garbled).returncode != 0


def test_empty_file_fails(tmp_path):
    empty = tmp_path / "empty.gds"
    empty.write_bytes(b"")
    assert check(empty).returncode != 0


def test_truncated_file_fails(tmp_path):
    whole = rule_layouts.write(clean_cases()[0], tmp_path)
    cut = tmp_path / "cut.gds"
    cut.write_bytes(whole.read_bytes()[:-40])
    assert check(cut).returncode != 0


def test_two_top_cells_fail(tmp_path):
    import klayout.db as db
    layout = db.Layout()
    for name in ("first", "second"):
        cell = layout.create_cell(name)
        cell.shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 1000, 1000))
    path = tmp_path / "two_tops.gds"
    layout.write(str(path))
    assert check(path).returncode != 0


def test_no_cell_fails(tmp_path):
    import klayout.db as db
    path = tmp_path / "no_cell.gds"
    db.Layout().write(str(path))
    assert check(path).returncode != 0
