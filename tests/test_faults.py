"""Each planted fault of the sign-off list still applies to today's sources.

signoff applies a fault's patch to a copy of the project, and a patch whose context
has moved is refused there only at the end of a full run. This test dry-runs every
patch against the tree so that a stale one shows in seconds.
"""
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FAULTS = tomllib.loads((ROOT / "signoff" / "bias_generator.toml").read_text())["fault"]
PATCHES = sorted({fault["patch"] for fault in FAULTS})


def dry_run(patch: Path) -> subprocess.CompletedProcess:
    tool = shutil.which("patch")
    assert tool, "the patch tool is missing"
    return subprocess.run([tool, "-p1", "--fuzz=0", "--dry-run", "--batch", "-s", "-d", str(ROOT), "-i", str(patch)],
                          capture_output=True, text=True, timeout=60)


@pytest.mark.parametrize("name", PATCHES)
def test_fault_patch_applies(name):
    result = dry_run(ROOT / name)
    assert result.returncode == 0, result.stdout + result.stderr


@pytest.mark.parametrize("name", PATCHES)
def test_fault_patch_says_it_is_a_test_bug(name):
    first = (ROOT / name).read_text().splitlines()[0]
    assert first.startswith("Deliberate test bug")


def test_every_patch_file_is_listed():
    listed = {str(Path(name).name) for name in PATCHES}
    assert listed == {path.name for path in (ROOT / "tests" / "faults").glob("*.patch")}


def test_stale_patch_is_refused(tmp_path):
    text = (ROOT / "tests" / "faults" / "rp_halved.patch").read_text()
    stale = text.replace('"kx": lambda: Pfet(', '"kx": Pfet(')
    assert stale != text
    path = tmp_path / "stale.patch"
    path.write_text(stale)
    assert dry_run(path).returncode != 0


def test_missing_patch_is_refused(tmp_path):
    assert dry_run(tmp_path / "absent.patch").returncode != 0
