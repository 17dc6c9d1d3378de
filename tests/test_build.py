# ==============================================================================
# tests/test_build.py : what each make target writes
# ==============================================================================

import hashlib
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# Committed views that a fault's build must leave as they are
VIEWS = ("lef/*.lef", "lib/*.lib", "verilog/*.v")


def project_copy(target):
    tracked = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, text=True, check=True)
    for name in filter(None, tracked.stdout.split("\0")):
        source = ROOT / name
        if source.is_file():
            (target / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, target / name)
    return target


def digests(root):
    return {str(path.relative_to(root)): hashlib.sha256(path.read_bytes()).hexdigest()
            for pattern in VIEWS for path in sorted(root.glob(pattern))}


def built(root):
    return sorted(str(path.relative_to(root)) for path in (root / "build").rglob("*") if path.is_file())


def make(root, target):
    done = subprocess.run(["make", target, f"PYTHON={sys.executable}"], cwd=root, capture_output=True,
                          text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    return done


@pytest.fixture(scope="module")
def copy(tmp_path_factory):
    return project_copy(tmp_path_factory.mktemp("project"))


# ------------------------------------------------------------------------------
# make gds, the build of every planted fault
# ------------------------------------------------------------------------------

def test_make_gds_leaves_lef_and_liberty_untouched(copy):
    before = digests(copy)
    assert any(name.startswith("lef/") for name in before), "no committed LEF to compare"
    make(copy, "gds")
    assert digests(copy) == before
    files = built(copy)
    assert files and all(name.startswith("build/gds/") and name.endswith(".gds") for name in files), files


def test_make_lef_is_seen_writing_views(copy):
    # The check above must notice a target that writes more than layouts
    make(copy, "lef")
    assert any(name.startswith("build/lef/") for name in built(copy))
