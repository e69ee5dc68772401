import re
import shutil
import subprocess

import pytest

from conftest import ROOT

BUILT = re.compile(r"\.(gds|gds2|oas|raw|ext|sim|nodes|spef|def|log)$|(^|/)(build|\.venv)/", re.I)


def tracked():
    if shutil.which("git") is None:
        pytest.fail("git is not on PATH: the tracked-files check cannot run")
    r = subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True, text=True)
    if r.returncode != 0:
        pytest.fail(f"git ls-files failed: {r.stderr.strip()}")
    return r.stdout.splitlines()


def test_pattern_catches_built_kinds():
    for bad in ["x.gds", "a/b.raw", "c.res.ext", "d.sim", "e.nodes", "f.spef", "g.def", "build/x.spice",
                "h.log", ".venv/bin/python", "i.GDS"]:
        assert BUILT.search(bad), bad
    for good in ["benches/nmirror_dc.sp", "doc/runs.md", "tests/cases/unit_nmirror.sky130.spice"]:
        assert not BUILT.search(good), good


def test_no_built_files_tracked():
    files = tracked()
    assert files, "git lists no tracked file: the check cannot judge an empty list"
    bad = [f for f in files if BUILT.search(f)]
    assert not bad, f"tracked built files: {bad}"
