"""CI budget table from a signoff run."""

import argparse
import re
import sys
from pathlib import Path

PERIOD = 10e-6
FIELDS = {"cpu_s": r"Total analysis time \(seconds\) = (\S+)", "points": r"Transient timepoints = (\d+)",
          "iterations": r"Transient iterations = (\d+)"}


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
        yield bench, log.parent.name, tstop(log.parent / "run.sp"), {k: float(m[1]) for k, m in found.items()}


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("out", help="a signoff output folder, such as build/signoff/wilrot")
    ap.add_argument("--title", default="")
    args = ap.parse_args(argv)
    table = {}
    for bench, _, cycles, fig in runs(args.out):
        row = table.setdefault(bench, {"runs": 0, "cycles": 0.0, "cpu_s": 0.0, "points": 0.0, "iterations": 0.0})
        row["runs"] += 1
        row["cycles"] += cycles or 0
        for k in ("cpu_s", "points", "iterations"):
            row[k] += fig[k]
    if not table:
        sys.exit(f"ci_budget: no run.log with ngspice's rusage under {args.out}")
    print(f"| bench | runs | cycles | CPU s | time points | iterations | CPU s a cycle | points a cycle |  {args.title}")
    print("|---|---|---|---|---|---|---|---|")
    total = 0.0
    for bench, r in sorted(table.items(), key=lambda kv: -kv[1]["cpu_s"]):
        per = (lambda v: f"{v / r['cycles']:.1f}") if r["cycles"] else (lambda v: "")
        print(f"| {bench} | {r['runs']} | {r['cycles']:.0f} | {r['cpu_s']:.0f} | {r['points']:.0f} | {r['iterations']:.0f} "
              f"| {per(r['cpu_s'])} | {per(r['points'])} |")
        total += r["cpu_s"]
    print(f"| all | | | {total:.0f} ({total / 60:.0f} min) | | | | |")


if __name__ == "__main__":
    main()
