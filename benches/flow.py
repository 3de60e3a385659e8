"""Wilrot controller through the OpenROAD flow."""

import json
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import logic  # noqa: E402

CONFIG = ROOT / "flow/config.mk"
STAGE = "sky130hd/wilrot_ctrl/base"
# flow threads: leave the other cores to the ngspice runs
CORES = 2


def flow_env():
    """The environment without the calling make's own variables."""
    env = dict(os.environ)
    for name in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES"):
        env.pop(name, None)
    return env


def run_flow(work):
    """The stock flow to the routed controller, one progress line a stage."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise logic.BenchError("FLOW_HOME does not hold the OpenROAD flow")
    cmd = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
           f"NUM_CORES={CORES}", "finish"]
    logs = work / "logs" / STAGE
    seen = set()
    start = time.time()
    with open(work / "flow.log", "w") as out:
        proc = subprocess.Popen(cmd, stdout=out, stderr=subprocess.STDOUT, env=flow_env())
        while proc.poll() is None:
            time.sleep(2)
            for log in sorted(logs.glob("*.log")) if logs.is_dir() else []:
                if log.stem not in seen:
                    seen.add(log.stem)
                    print(f"flow: {log.stem} ({time.time() - start:.0f} s)", flush=True)
    if proc.returncode != 0:
        tail = "".join((work / "flow.log").read_text().splitlines(True)[-20:])
        raise logic.BenchError(f"the flow failed ({proc.returncode}), {work / 'flow.log'}:\n{tail}")
    print(f"flow: routed in {time.time() - start:.0f} s", flush=True)


def metric(path, key):
    """One figure of the flow's metrics file; BenchError if it is missing."""
    if not path.is_file():
        raise logic.BenchError(f"missing report {path}")
    data = json.loads(path.read_text())
    if key not in data or not isinstance(data[key], (int, float)):
        raise logic.BenchError(f"{path}: no figure {key}")
    return data[key]


def drc_markers(path):
    """Violations listed in the router's DRC report (empty when clean)."""
    if not path.is_file():
        raise logic.BenchError(f"missing report {path}")
    return sum(1 for line in path.read_text().splitlines() if line.startswith("violation type"))


def main():
    base = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/flow")).resolve()
    work = base / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    try:
        run_flow(work)
        logs, reports = work / "logs" / STAGE, work / "reports" / STAGE
        final = logs / "6_report.json"
        # worst over the slow and fast corners of the flow's last session
        setup = metric(final, "finish__timing__setup__ws")
        hold = metric(final, "finish__timing__hold__ws")
        drc = metric(logs / "5_2_route.json", "detailedroute__route__drc_errors")
        antenna = metric(logs / "5_2_route.json", "detailedroute__antenna__violating__nets")
        markers = drc_markers(reports / "5_route_drc.rpt")
        if markers != drc:
            raise logic.BenchError(f"the router's report lists {markers} violations, its metrics {drc}")
        drv = sum(metric(final, f"finish__timing__drv__{k}") for k in ("max_slew", "max_cap", "max_fanout"))
        netlist = work / "results" / STAGE / "6_final.v"
        if not netlist.is_file():
            raise logic.BenchError(f"missing routed netlist {netlist}")
        print("flow: the self-checking bench on the routed netlist", flush=True)
        gates = [netlist, *logic.GATE_FILES]
        gate_failures = logic.ctrl_bench(gates, base / "gate", "ctrl_tb", logic.GATE_DEFINES)
        gate_unknown = logic.reset_test(gates, base / "gate", "reset_tb", logic.GATE_DEFINES)
    except logic.BenchError as err:
        print(f"flow: {err}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {drc + antenna}")
    print(f"drv_violations = {drv}")
    print(f"gate_failures = {gate_failures}")
    print(f"gate_unknown_outputs = {gate_unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
