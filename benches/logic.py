"""Wilrot controller bench and reset test."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CTRL = ROOT / "rtl/wilrot_ctrl.sv"
MODEL = ROOT / "rtl/wilrot_model.sv"
BENCH = ROOT / "tb/wilrot_ctrl_tb.sv"
RESET = ROOT / "tb/wilrot_reset_tb.sv"
CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
# kit cell models: functional, one unit delay a cell
GATE_FILES = [CELLS / "primitives.v", CELLS / "sky130_fd_sc_hd.v"]
GATE_DEFINES = ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"]


class BenchError(Exception):
    pass


def run(cmd, log, cwd):
    """One tool run, its output in log; BenchError if it fails."""
    with open(log, "w") as f:
        done = subprocess.run([str(c) for c in cmd], cwd=cwd, stdout=f, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        tail = "".join(Path(log).read_text().splitlines(True)[-15:])
        raise BenchError(f"{cmd[0]} failed ({done.returncode}), {log}:\n{tail}")
    return Path(log).read_text()


def figure(text, name, log):
    """The number printed as 'name = N'; BenchError if the line is missing."""
    found = re.findall(rf"(?m)^{name} = (\d+)\s*$", text)
    if len(found) != 1:
        raise BenchError(f"{log}: no line '{name} = N'")
    return int(found[0])


def simulate(top_file, sources, work, tag, defines=()):
    """Build one test with Icarus, run it, return its log text."""
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    for src in (top_file, *sources):
        if not Path(src).is_file():
            raise BenchError(f"missing source {src}")
    image = work / f"{tag}.vvp"
    run(["iverilog", "-g2012", *defines, "-o", image, top_file, *sources], work / f"{tag}_build.log", work)
    return run(["vvp", "-n", image], work / f"{tag}.log", work)


def ctrl_bench(ctrl_sources, work, tag, defines=()):
    """Failures of the self-checking bench around the given controller and the model."""
    text = simulate(BENCH, [*ctrl_sources, MODEL], work, tag, defines)
    for line in text.splitlines():
        if line.startswith("FAIL"):
            print(f"{tag}: {line}")
    return figure(text, "failures", work / f"{tag}.log")


def reset_test(ctrl_sources, work, tag, defines=()):
    """Outputs unknown after reset for the given controller."""
    text = simulate(RESET, ctrl_sources, work, tag, defines)
    for line in text.splitlines():
        if line.startswith("UNKNOWN"):
            print(f"{tag}: {line}")
    return figure(text, "unknown_outputs", work / f"{tag}.log")


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic")).resolve()
    try:
        failures = ctrl_bench([CTRL], work, "ctrl_tb")
        unknown = reset_test([CTRL], work, "reset_tb")
    except BenchError as err:
        print(f"logic: {err}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
