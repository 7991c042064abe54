import subprocess
import sys

import pytest

from muntin import preflight


def test_corners_of_the_locked_file():
    assert preflight.corners() == ["tt", "ss", "ff"]


def test_unknown_corner_is_refused():
    preflight.check_corner("ss")
    with pytest.raises(preflight.PreflightError, match="'hot' is not one of tt, ss, ff"):
        preflight.check_corner("hot")


def test_missing_kit_is_refused(tmp_path):
    with pytest.raises(preflight.PreflightError, match="kit 'nokit' has no ngspice models"):
        preflight.check_kit({"PDK_ROOT": str(tmp_path), "PDK": "nokit"})
    with pytest.raises(preflight.PreflightError, match="PDK_ROOT is not set"):
        preflight.check_kit({"PDK": "nokit"})


def test_kit_found(tmp_path):
    models = tmp_path / "sky130A" / preflight.KIT_MODELS
    models.parent.mkdir(parents=True)
    models.write_text("* models\n")
    assert preflight.check_kit({"PDK_ROOT": str(tmp_path)}) == models


def test_missing_tool_is_refused():
    with pytest.raises(preflight.PreflightError, match="ngspice"):
        preflight.check_tools(("ngspice",), which=lambda name: None)


def test_make_loop_refuses_a_missing_kit(tmp_path):
    # the target must stop before any simulation, with the reason and a non-zero exit
    done = subprocess.run(["make", "-s", "loop", f"PYTHON={sys.executable}"], cwd=preflight.ROOT,
                          capture_output=True, text=True, timeout=120,
                          env={"PATH": "/usr/bin:/bin", "PDK_ROOT": str(tmp_path), "PDK": "nokit",
                               "HOME": str(tmp_path)})
    assert done.returncode != 0
    assert "kit 'nokit' has no ngspice models" in done.stdout + done.stderr


def test_make_loop_refuses_an_unknown_corner(tmp_path):
    done = subprocess.run(["make", "-s", "loop", "CORNER=nocorner", f"PYTHON={sys.executable}"],
                          cwd=preflight.ROOT, capture_output=True, text=True, timeout=120,
                          env={"PATH": "/usr/bin:/bin", "HOME": str(tmp_path)})
    assert done.returncode != 0
    assert "corner 'nocorner' is not one of tt, ss, ff" in done.stdout + done.stderr


def test_make_check_starts_with_the_kit(tmp_path):
    # make check runs preflight before anything else, so a missing kit stops it there
    done = subprocess.run(["make", "-s", "preflight", f"PYTHON={sys.executable}"], cwd=preflight.ROOT,
                          capture_output=True, text=True, timeout=120,
                          env={"PATH": "/usr/bin:/bin", "PDK_ROOT": str(tmp_path), "PDK": "nokit",
                               "HOME": str(tmp_path)})
    assert done.returncode != 0
    assert "kit 'nokit' has no ngspice models" in done.stdout + done.stderr
    assert "check: preflight" in (preflight.ROOT / "Makefile").read_text()
