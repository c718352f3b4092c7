"""Fault 3 patch tests."""
from __future__ import annotations

import os
import subprocess
import sys

import pytest

from magtrack.extract import extract

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PATCH = os.path.join(ROOT, "tests", "faults", "a_cin_swapped.patch")
CELL = "mt_dense__fa_gdi_1"


def run(command, cwd, stdin=None):
    print("running", " ".join(command), "in", cwd)
    done = subprocess.run(command, cwd=cwd, input=stdin, capture_output=True, text=True)
    print(f"exit {done.returncode}\n{done.stdout}{done.stderr}")
    return done


def fresh_tree(folder):
    """The committed tree, unpacked into folder."""
    folder.mkdir()
    archive = subprocess.run(["git", "archive", "HEAD"], cwd=ROOT, capture_output=True, check=True)
    subprocess.run(["tar", "-x", "-C", str(folder)], input=archive.stdout, check=True)
    print(f"unpacked HEAD into {folder}")
    return folder


def pins(tree):
    """Pin name -> (label x, label y, pin shape) of fa_gdi_1 built in tree."""
    done = run([sys.executable, "-m", "magtrack.build", "mt_dense", "--out", "build", "--cells", "fa_gdi_1"], tree)
    assert done.returncode == 0
    extracted = extract(str(tree / "build" / "gds" / f"{CELL}.gds"))
    found = {}
    for pin in extracted.pins:
        label = next(label for label in extracted.labels if label.text == pin.name and label.layer == pin.layer)
        found[pin.name] = (label.x, label.y, pin.shape)
    print({name: found[name][:2] for name in sorted(found)})
    return found


@pytest.fixture(scope="module")
def trees(tmp_path_factory):
    """(clean tree, patched tree), each unpacked from HEAD."""
    base = tmp_path_factory.mktemp("fault_a_cin")
    clean = fresh_tree(base / "clean")
    patched = fresh_tree(base / "patched")
    assert run(["patch", "-p1", "-i", PATCH], patched).returncode == 0
    return clean, patched


def test_patch_applies_to_a_fresh_tree(tmp_path):
    tree = fresh_tree(tmp_path / "tree")
    assert run(["patch", "-p1", "--dry-run", "-i", PATCH], tree).returncode == 0


def test_patch_says_it_is_a_test_bug():
    with open(PATCH) as fh:
        first = fh.readline()
    print("first line:", first.strip())
    assert first.lower().startswith("deliberate test bug")


def test_a_and_cin_labels_trade_places(trees):
    clean, patched = (pins(tree) for tree in trees)
    assert patched["A"] == clean["CIN"]
    assert patched["CIN"] == clean["A"]
    assert clean["A"] != clean["CIN"]

    # Keep every other pin in place
    for name in ("B", "SUM", "COUT"):
        assert patched[name] == clean[name]


def test_garbled_patch_fails(tmp_path):
    tree = fresh_tree(tmp_path / "tree")
    with open(PATCH) as fh:
        text = fh.read()

    # Garble the removed line so that no hunk matches
    garbled = text.replace("-        t = pins[port]", "-        t = pins[port_name]")
    assert garbled != text
    assert run(["patch", "-p1", "--dry-run", "-f"], tree, stdin=garbled).returncode != 0
