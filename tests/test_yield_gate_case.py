"""Yield gate planted case tests."""
from __future__ import annotations

import json
import os
import re
import subprocess
import sys

import pytest

from magtrack.build import build_cell
from magtrack.gds import read_gds
from magtrack.geometry import GRID_NM
from magtrack.retarget import run as retarget
from magtrack.rules import load_rules
from magtrack.yieldreport import judge, place

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "tests", "cases", "make_yield_gate_case.py")
CONFIG = "tests/cases/yield_gate_case.toml"
CELL = "mt_12t__inv_2"


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """A build folder holding mt_12t's inv_2 and tap_1, retargeted from freshly built dense cells."""
    folder = tmp_path_factory.mktemp("yield_gate_case")
    rules = load_rules()
    for cell in ("inv_2", "tap_1"):
        print(f"building mt_dense__{cell} into {folder}")
        build_cell("mt_dense", cell, str(folder), rules)
    assert retarget.main(["mt_dense", "mt_12t", "inv_2", "tap_1", "--out", str(folder)]) == 0
    return folder


def make(source, out):
    command = [sys.executable, SCRIPT, "--source", str(source), "--out", str(out)]
    print("running", " ".join(command[1:]))
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(f"exit {done.returncode}\n{done.stdout}{done.stderr}")
    return done


@pytest.fixture(scope="module")
def case(built):
    """(clean GDS, case GDS, the script's output)."""
    clean = built / "gds" / f"{CELL}.gds"
    out = built / "case" / f"{CELL}.gds"
    done = make(clean, out)
    assert done.returncode == 0
    return clean, out, done.stdout


def moved_shape(clean, out):
    """(old, new) drawing shape: the one drawing shape that differs between the two GDS."""
    before = {s for s in read_gds(str(clean)).shapes if s.purpose == "drawing"}
    after = {s for s in read_gds(str(out)).shapes if s.purpose == "drawing"}
    gone, added = sorted(before - after), sorted(after - before)
    print(f"drawing shapes changed: {gone} -> {added}")
    assert len(gone) == len(added) == 1
    return gone[0], added[0]


def test_case_moves_one_edge_by_one_step(case):
    clean, out, _ = case
    old, new = moved_shape(clean, out)

    # check one edge moved outwards by 5 nm
    steps = (old.x0 - new.x0, old.y0 - new.y0, new.x1 - old.x1, new.y1 - old.y1)
    print(f"{old.layer} edges moved outwards by {steps} nm")
    assert old.layer in ("li1", "met1")
    assert sorted(steps) == [0, 0, 0, GRID_NM]


def test_gate_passes_clean_cell(case):
    clean, _, _ = case
    result = judge(str(clean), load_rules())
    print(f"clean {result.name}: {result.edges} edges, {result.relaxed_edges} at relaxed, {result.failures} failures")
    assert result.failures == 0


def test_gate_fails_the_moved_edge(case):
    clean, out, stdout = case
    _, new = moved_shape(clean, out)
    rule, value = re.search(r"^make_yield_gate_case: (\S+) to .*: \d+ nm -> (\d+) nm", stdout, re.M).groups()

    # judge the case
    result = judge(str(out), load_rules())
    for miss in result.edge_failures:
        print(f"case failure: {miss}")
    assert result.failures >= 1
    assert not result.pair_failures

    # check each failing edge is the moved one
    for miss in result.edge_failures:
        assert miss.place.startswith(f"{place(new)} to ") or miss.place.endswith(f" to {place(new)}")
        assert (miss.rule, miss.value, miss.relaxed - miss.value) == (rule, int(value), GRID_NM)


def test_signoff_drc_passes_on_case(case, tmp_path):
    clean, out, _ = case
    build = clean.parent.parent
    command = ["signoff", "run", CONFIG, "--only", "drc", "-D", f"build={build}", "-D", f"case={out}",
               "--out", str(tmp_path / "signoff")]
    print("running", " ".join(command))
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(f"exit {done.returncode}\n{done.stdout}{done.stderr}")

    # read the drc line and the verdict
    lines = done.stdout.splitlines()
    assert done.returncode == 0
    assert any(line.startswith("PASS  drc") for line in lines)
    assert lines[-1].startswith("SIGNOFF PARTIAL")

    # read the same from report.json
    report = json.loads((tmp_path / "signoff" / "report.json").read_text())
    drc = report["checks"]["drc"]
    print(f"report.json: verdict {report['verdict']}, drc {drc['status']}, items {drc['items']}")
    assert drc["status"] == "pass"
    assert {item["name"]: item["status"] for item in drc["items"]}[CELL] == "pass"


def test_case_over_its_source(case, tmp_path):
    # Write the case over its own source, as the [[fault]] build does.
    clean, out, _ = case
    path = tmp_path / f"{CELL}.gds"
    path.write_bytes(clean.read_bytes())
    assert make(path, path).returncode == 0
    assert path.read_bytes() == out.read_bytes()
    assert judge(str(path), load_rules()).failures >= 1


def test_missing_source_fails(tmp_path):
    out = tmp_path / f"{CELL}.gds"
    done = make(tmp_path / "absent.gds", out)
    assert done.returncode != 0
    assert "no such file" in done.stderr
    assert not out.exists()


def test_garbled_source_fails(built, tmp_path):
    # Cut the clean GDS in half.
    data = (built / "gds" / f"{CELL}.gds").read_bytes()
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(data[:len(data) // 2])
    out = tmp_path / f"{CELL}.gds"
    done = make(garbled, out)
    assert done.returncode != 0
    assert "garbled.gds" in done.stderr
    assert not out.exists()
