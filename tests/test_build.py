# ============================================================================
# test_build.py    build stops with a clear message without the kit
# ============================================================================

import os
import pathlib
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent


def run_make(pdk_root):
    environment = dict(os.environ)
    environment.pop("PDK_ROOT", None)
    if pdk_root is not None:
        environment["PDK_ROOT"] = pdk_root
    return subprocess.run(["make", "-n", "-C", str(ROOT), "all"], env=environment,
                          capture_output=True, text=True, timeout=60)


def test_unset_pdk_root_is_named():
    result = run_make(None)
    assert result.returncode != 0
    assert "PDK_ROOT is not set" in result.stderr


def test_empty_pdk_root_is_named():
    result = run_make("")
    assert result.returncode != 0
    assert "PDK_ROOT is not set" in result.stderr


def test_wrong_pdk_root_is_named(tmp_path):
    result = run_make(str(tmp_path))
    assert result.returncode != 0
    assert f"no sky130A under PDK_ROOT={tmp_path}" in result.stderr


def test_clean_needs_no_kit():
    environment = dict(os.environ)
    environment.pop("PDK_ROOT", None)
    result = subprocess.run(["make", "-n", "-C", str(ROOT), "clean"], env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0
