import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


@pytest.mark.parametrize("patch", PATCHES, ids=[patch.name for patch in PATCHES])
def test_fault_applies_to_the_tree(patch):
    # signoff plants each fault in a copy, and a patch that no longer applies is no fault at all
    assert shutil.which("patch"), "patch is not on PATH"
    found = subprocess.run(["patch", "-p1", "--dry-run", "--silent", "-i", str(patch)], cwd=ROOT,
                           capture_output=True, text=True)
    assert found.returncode == 0, found.stdout + found.stderr


@pytest.mark.parametrize("patch", PATCHES, ids=[patch.name for patch in PATCHES])
def test_fault_says_it_is_a_deliberate_bug(patch):
    assert patch.read_text().splitlines()[0].lower().startswith("deliberate test bug")


def test_a_patch_that_no_longer_applies_fails(tmp_path):
    broken = tmp_path / "broken.patch"
    broken.write_text("deliberate test bug: a hunk whose context is gone\n\n--- a/README.md\n+++ b/README.md\n"
                      "@@ -1,1 +1,1 @@\n-no such line in the readme\n+another\n")
    found = subprocess.run(["patch", "-p1", "--dry-run", "--silent", "-i", str(broken)], cwd=ROOT,
                           capture_output=True, text=True)
    assert found.returncode != 0
