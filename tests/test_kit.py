"""Kit check tests."""
import os
import subprocess
import sys

import pytest

from magtrack.tools import KIT_FILES, MissingTool, require_kit

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def _env_without_kit():
    return {k: v for k, v in os.environ.items() if k != "PDK_ROOT"}


def test_kit_found():
    assert require_kit() == os.environ["PDK_ROOT"]


def test_unset_kit_named():
    with pytest.raises(MissingTool, match="PDK_ROOT is unset"):
        require_kit({})


def test_empty_kit_named():
    with pytest.raises(MissingTool, match="PDK_ROOT is unset"):
        require_kit({"PDK_ROOT": ""})


def test_kit_without_files_lists_them(tmp_path):
    with pytest.raises(MissingTool) as caught:
        require_kit({"PDK_ROOT": str(tmp_path / "nokit")})
    for name in KIT_FILES:
        assert name in str(caught.value)


def test_kit_missing_one_file(tmp_path):
    # Lay every kit file but the last.
    for name in KIT_FILES[:-1]:
        path = tmp_path / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("")
    with pytest.raises(MissingTool) as caught:
        require_kit({"PDK_ROOT": str(tmp_path)})
    assert KIT_FILES[-1] in str(caught.value) and KIT_FILES[0] not in str(caught.value)


def test_tools_command_names_unset_kit():
    run = subprocess.run([sys.executable, "-m", "magtrack.tools", "--kit"], cwd=ROOT,
                         env=_env_without_kit(), capture_output=True, text=True)
    print(run.stderr)
    assert run.returncode == 1 and "PDK_ROOT is unset" in run.stderr


def test_make_stops_before_building(tmp_path):
    # Ask for the area report, the first target that reads the kit.
    run = subprocess.run(["make", "-s", "build/reports/area_dense.md", "PYTHON=" + sys.executable],
                         cwd=ROOT, env=_env_without_kit(), capture_output=True, text=True)
    print(run.stdout, run.stderr)
    assert run.returncode != 0
    assert "PDK_ROOT is unset" in run.stderr
    assert "$PDK_ROOT" not in run.stderr
