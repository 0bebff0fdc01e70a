# ============================================================================
# test_engine_reset.py  engine reset test against its planted fault
# ============================================================================
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FAULT = ROOT / "tests" / "faults" / "engine_reset_missing.patch"


def copy_sources(destination):
    for tool in ("iverilog", "vvp", "make", "patch"):
        assert shutil.which(tool), f"{tool} is not installed"
    for folder in ("rtl", "tb"):
        shutil.copytree(ROOT / folder, destination / folder)
    return destination


def unknown_outputs(tree):
    result = subprocess.run(["make", "-s", "-f", "rtl/engine.mk", "engine_reset"],
                            cwd=tree, capture_output=True, text=True)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    counts = re.findall(r"^unknown_outputs = (\d+)$", result.stdout, re.MULTILINE)
    assert len(counts) == 1, log
    return int(counts[0])


def test_clean_engine_leaves_no_output_unknown(tmp_path):
    tree = copy_sources(tmp_path)
    assert unknown_outputs(tree) == 0


def test_missing_reset_is_caught(tmp_path):
    tree = copy_sources(tmp_path)
    subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(FAULT)],
                   cwd=tree, check=True, capture_output=True)
    assert unknown_outputs(tree) > 0
