"""Build and tool check tests."""
import dataclasses
import os
import subprocess
import sys

import pytest

from magtrack import build, circuits
from magtrack.gds import read_gds
from magtrack.library import CELLS
from magtrack.tools import MissingTool, require

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIB = "mt_dense"
NAMES = tuple(sorted(CELLS))


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("dense")
    assert build.main([LIB, "--out", str(out)]) == 0
    return out


@pytest.mark.parametrize("cell", NAMES)
def test_build_writes_three_views(built, cell):
    name = f"{LIB}__{cell}"
    gds = read_gds(str(built / "gds" / f"{name}.gds"))
    assert gds.name == name and gds.shapes
    assert (built / "lef" / f"{name}.lef").read_text().count(f"MACRO {name}\n") == 1
    circ = circuits.parse((built / "cdl" / f"{name}.cdl").read_text())
    assert circ.name == name and circ.ports == circuits.load(cell).ports


def test_build_writes_nothing_else(built):
    for kind, ext in (("gds", "gds"), ("lef", "lef"), ("cdl", "cdl")):
        assert sorted(os.listdir(built / kind)) == sorted(f"{LIB}__{c}.{ext}" for c in NAMES)


def test_build_reports_each_cell(tmp_path, capsys):
    assert build.main([LIB, "--out", str(tmp_path), "--cells", "inv_2"]) == 0
    out = capsys.readouterr().out
    assert f"built {LIB}__inv_2" in out and "built 1 cells of mt_dense" in out
    assert sorted(os.listdir(tmp_path / "gds")) == [f"{LIB}__inv_2.gds"]


def test_unknown_cell_fails(tmp_path, capsys):
    assert build.main([LIB, "--out", str(tmp_path), "--cells", "nokit_cell"]) != 0
    err = capsys.readouterr().err
    assert "unknown cell 'nokit_cell'" in err
    assert not (tmp_path / "gds").exists()


def test_unknown_library_fails(tmp_path, capsys):
    with pytest.raises(SystemExit) as exc:
        build.main(["nokit_lib", "--out", str(tmp_path)])
    assert exc.value.code != 0 and "nokit_lib" in capsys.readouterr().err


@pytest.mark.parametrize("change", ["extra", "missing", "renamed"])
def test_schematic_ports_differ_fails(tmp_path, capsys, monkeypatch, change):
    real = circuits.load

    def changed(cell, *args, **kwargs):
        circ = real(cell, *args, **kwargs)
        if cell != "inv_2":
            return circ
        ports = {"extra": circ.ports + ("B",), "missing": circ.ports[1:],
                 "renamed": ("Z",) + circ.ports[1:]}[change]
        return dataclasses.replace(circ, ports=ports)

    monkeypatch.setattr(circuits, "load", changed)
    assert build.main([LIB, "--out", str(tmp_path), "--cells", "inv_2"]) != 0
    err = capsys.readouterr().err
    assert f"{LIB}__inv_2: layout ports" in err and "differ from schematic ports" in err
    assert not (tmp_path / "gds" / f"{LIB}__inv_2.gds").exists()


@pytest.mark.parametrize("cell", NAMES)
def test_committed_lef_equals_build(built, cell):
    name = f"{LIB}__{cell}.lef"
    with open(os.path.join(ROOT, "lef", name), "rb") as fh:
        committed = fh.read()
    assert committed == (built / "lef" / name).read_bytes(), f"lef/{name} is stale: run make dense-views"


def test_require_missing_tool_names_it():
    with pytest.raises(MissingTool, match="nokit-tool-xyz"):
        require("nokit-tool-xyz")
    with pytest.raises(MissingTool, match=r"missing tool: nokit-tool-xyz \("):
        require("sh", "nokit-tool-xyz")  # sh is found and left out of the message
    require("sh")


def _tools(args, env=None):
    return subprocess.run([sys.executable, "-m", "magtrack.tools", *args], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)


def test_tools_command_exits_1_naming_the_tool():
    run = _tools(["nokit-tool-xyz"])
    assert run.returncode == 1 and "nokit-tool-xyz" in run.stderr


def test_tools_command_without_names_fails():
    run = _tools([])
    assert run.returncode == 2 and "name the programs" in run.stderr


def test_signoff_tools_missing_from_bare_path(tmp_path):
    # PATH holds one folder, which holds python3 alone; the four programs are nowhere on it
    folder = tmp_path / "bin"
    folder.mkdir()
    os.symlink(sys.executable, folder / "python3")
    env = {"PATH": str(folder)}
    run = subprocess.run(["python3", "-m", "magtrack.tools", "signoff", "magic", "netgen", "ngspice"],
                         cwd=ROOT, env=env, capture_output=True, text=True, timeout=60)
    assert run.returncode == 1, run.stderr
    assert "missing tool: signoff, magic, netgen, ngspice" in run.stderr
