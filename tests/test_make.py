"""Tests of the Makefile."""

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def clean_copy(into):
    """The tracked files alone, as a fresh clone has them: no build/."""
    listed = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, check=True).stdout
    for name in filter(None, listed.decode().split("\0")):
        source = ROOT / name
        if source.is_file():
            (into / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, into / name)
    assert not (into / "build").exists()
    return into


@pytest.mark.parametrize("target", ["sim", "mc", "model", "model-records"])
def test_simulating_target_draws_the_core_first(tmp_path, target):
    # D-1: a fresh clone's make sim stopped at once, "there is no file build/layout/wilrot_core.gds"
    tree = clean_copy(tmp_path)
    plan = subprocess.run(["make", "-n", target], cwd=tree, capture_output=True, text=True)
    assert plan.returncode == 0, plan.stderr
    lines = plan.stdout.splitlines()
    draws = [i for i, line in enumerate(lines) if "layout/wilrot_core.py" in line]
    runs = [i for i, line in enumerate(lines) if "sim signoff/wilrot.toml" in line]
    assert draws and runs, f"make -n {target} neither draws the core nor runs signoff:\n{plan.stdout}"
    assert draws[0] < runs[0], f"make -n {target} simulates before it draws the core:\n{plan.stdout}"
