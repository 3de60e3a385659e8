"""CI budget table from a signoff run."""

import argparse
import re
import sys
from pathlib import Path

PERIOD = 10e-6
# ngspice's rusage gives the analysis's wall time, not its CPU: under load the two part (a cm run in
# CI: 881 s of analysis, 545 s of CPU). Only benches/cm_sweep.py's logs carry the CPU, from wait4.
FIELDS = {"wall_s": r"Total analysis time \(seconds\) = (\S+)", "points": r"Transient timepoints = (\d+)",
          "iterations": r"Transient iterations = (\d+)"}
CPU = r"ngspice CPU time \(seconds\) = (\S+)"


def tstop(deck):
    """Whole-circuit length from the deck's tstop, in clock cycles."""
    m = re.search(r"tstop=(\d+(?:\.\d+)?)u", deck.read_text(errors="replace")) if deck.is_file() else None
    return float(m[1]) * 1e-6 / PERIOD if m else None


def runs(top):
    """(bench, corner or sample, cycles, figures) for every run.log under a signoff output folder."""
    for log in sorted(Path(top).glob("spec/*/**/run.log")):
        text = log.read_text(errors="replace")
        found = {k: re.search(rx, text) for k, rx in FIELDS.items()}
        if not all(found.values()):
            continue
        bench = log.relative_to(top).parts[1]
        figures = {k: float(m[1]) for k, m in found.items()}
        cpu = re.search(CPU, text)
        figures["cpu_s"] = float(cpu[1]) if cpu else None
        yield bench, log.parent.name, tstop(log.parent / "run.sp"), figures


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("out", help="a signoff output folder, such as build/signoff/wilrot")
    ap.add_argument("--title", default="")
    args = ap.parse_args(argv)
    table = {}
    for bench, _, cycles, fig in runs(args.out):
        row = table.setdefault(bench, {"runs": 0, "cycles": 0.0, "wall_s": 0.0, "cpu_s": 0.0, "cpu_runs": 0,
                                       "points": 0.0, "iterations": 0.0})
        row["runs"] += 1
        row["cycles"] += cycles or 0
        for k in ("wall_s", "points", "iterations"):
            row[k] += fig[k]
        if fig["cpu_s"] is not None:
            row["cpu_s"] += fig["cpu_s"]
            row["cpu_runs"] += 1
    if not table:
        sys.exit(f"ci_budget: no run.log with ngspice's rusage under {args.out}")
    print(f"| bench | runs | cycles | analysis s (wall) | CPU s | time points | iterations | iterations a cycle | points a cycle |  {args.title}")
    print("|---|---|---|---|---|---|---|---|---|")
    total = {"wall_s": 0.0, "iterations": 0.0}
    for bench, r in sorted(table.items(), key=lambda kv: -kv[1]["iterations"]):
        per = (lambda v: f"{v / r['cycles']:.0f}") if r["cycles"] else (lambda v: "")
        # CPU only where every run's log carries it
        cpu = f"{r['cpu_s']:.0f}" if r["cpu_runs"] == r["runs"] else "not in the logs"
        print(f"| {bench} | {r['runs']} | {r['cycles']:.0f} | {r['wall_s']:.0f} | {cpu} | {r['points']:.0f} | {r['iterations']:.0f} "
              f"| {per(r['iterations'])} | {per(r['points'])} |")
        for k in total:
            total[k] += r[k]
    print(f"| all | | | {total['wall_s']:.0f} | | | {total['iterations']:.0f} | | |")


if __name__ == "__main__":
    main()
