# ==========================================================================
# test_faults.py  planted faults still apply to the tree
# ==========================================================================

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_faults_are_listed():
    assert PATCHES, "tests/faults holds no patch"


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_fault_applies(patch):
    # signoff plants each fault with patch -p1 --batch --forward and cannot
    # run the fault's check when a hunk no longer applies
    assert patch.read_text().splitlines()[0].startswith("Deliberate test bug")
    tool = shutil.which("patch")
    assert tool, "the patch command is not installed"
    done = subprocess.run([tool, "-p1", "--batch", "--forward", "--dry-run", "-i", str(patch)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr


def test_stale_fault_is_caught(tmp_path):
    stale = tmp_path / "stale.patch"
    text = PATCHES[0].read_text()
    stale.write_text(text.replace("tstep=", "tstep_old=", 1))
    done = subprocess.run([shutil.which("patch"), "-p1", "--batch", "--forward", "--dry-run",
                           "-i", str(stale)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
