"""Wilrot common-mode sweep."""

import argparse
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure import rawfile, wilrot  # noqa: E402
from decks import ERROR, DeckError, deck_text  # noqa: E402

CMS = [0.5 * i for i in range(10)]  # gain_change_pct over these alone (row cm_gain_change)
# Runs at once: each ngspice of the whole circuit holds about 640 MB, and signoff runs the three
# corners' cm benches beside its other runs. WILROT_CM_AT_ONCE sets fewer for a design run.
AT_ONCE = int(os.environ.get("WILROT_CM_AT_ONCE", "4"))
# The cm decks' own settings, after the configuration's: chgtol under the default 1e-14, at which
# the cm figure's own error misses R-11's tenth of its row (D-4); at 3e-15 it is within 0.003
# points of a reltol 1e-5 sweep at every corner (doc/ci_budget.md).
OPTIONS = "chgtol=3e-15"
VX = 4.088e-3
ZERO, SIGNAL = (6, 13), (14, 21)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--options", default=OPTIONS, help="the cm decks' .options in place of OPTIONS (runs of other settings; '' for none)")
    args = ap.parse_args(argv)
    options = f".options {args.options}\n" if args.options.strip() else ""
    env = os.environ
    try:
        here, header, netlist = Path(env["SIGNOFF_DIR"]), env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
        vdd, vddh = float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_VDDH"])
    except KeyError as missing:
        raise SystemExit(f"cm_sweep: {missing} is not set: run it as signoff's cm bench")
    try:
        body = deck_text(ROOT / "benches" / "cm.sp")
    except DeckError as error:
        raise SystemExit(f"cm_sweep: {error}")
    # Icarus images, linked into each run's folder (ngspice lowers the case of sim_args)
    images = {name: ROOT / "build" / "rtl" / f"{name}.vvp" for name in ("wilrot_ctrl_sim",)}
    for name, vvp in images.items():
        if not vvp.is_file():
            raise SystemExit(f"cm_sweep: {vvp} is missing: run make rtl")
        body = body.replace(f"$ROOT/build/rtl/{name}.vvp", f"./{name}.vvp")
    # on to VDDH where it lies above the last (D-2)
    cms = CMS + [vddh] if vddh > CMS[-1] + 1e-9 else list(CMS)
    runs, active = [], {}

    def reap():
        """Wait for any run, and end its log with the CPU it took (ngspice prints elapsed time only)."""
        pid, status, usage = os.wait4(-1, 0)
        folder, log, process = active.pop(pid)
        process.returncode = os.waitstatus_to_exitcode(status)
        log.write(f"ngspice CPU time (seconds) = {usage.ru_utime + usage.ru_stime:.3f}\n")
        log.close()

    # highest common mode first: the top runs take longest (build/lead/h3_cm_chg15, ss_cold: 540 to
    # 575 s of CPU at 4 and 4.5 V, 390 to 500 s below)
    for i in sorted(range(len(cms)), key=lambda i: -cms[i]):
        cm = cms[i]
        folder = here / f"cm_{i}"
        folder.mkdir(parents=True, exist_ok=True)
        for name, vvp in images.items():
            link = folder / f"{name}.vvp"
            link.unlink(missing_ok=True)
            link.symlink_to(vvp)
        cm_from = cms[i - 1] if i else 0.0
        text = (f"* Wilrot cm bench, common mode {cm:g} V (from {cm_from:g} V)\n.include {header}\n{options}.include {netlist}\n"
                f"{body}\n.param vdd={vdd} vddh={vddh} cm_from={cm_from} cm={cm}\n.end\n")
        (folder / "run.sp").write_text(text)
        while len(active) >= AT_ONCE:
            reap()
        log = open(folder / "run.log", "w")
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT, env=env)
        runs.append((cm, folder, process))
        active[process.pid] = (folder, log, process)
    while active:
        reap()
    failed = []
    for cm, folder, process in runs:
        code = process.returncode
        text = (folder / "run.log").read_text(errors="replace")
        errors = [line.strip() for line in text.split("\n") if ERROR.search(line)]
        if code or errors or not (folder / "run.raw").is_file():
            failed.append(f"CM {cm:g} V: exit {code}, {errors[:2] or 'no run.raw'} (see {folder}/run.log)")
    if failed:
        raise SystemExit("cm_sweep: " + "; ".join(failed))
    runs.sort(key=lambda run: run[0])
    gains, each = {}, {}
    try:
        for cm, folder, _ in runs:
            r = wilrot.Run(rawfile.read(folder / "run.raw"), vdd, vddh)
            gains[cm] = wilrot.averaged_gain(r.window(*ZERO), r.window(*SIGNAL), VX)
            each[cm] = wilrot.run_figures(r, ZERO, SIGNAL)
    except (rawfile.RawError, wilrot.MeasureError) as error:
        raise SystemExit(f"cm_sweep: CM {cm:g} V: {error}")
    at = lambda name, cm: f"{name}_at_cm_{cm:g}v".replace(".", "p")
    for cm, gain in gains.items():
        print(f"{at('gain', cm)} = {gain:.10g}")
    print(f"gain_change_pct = {wilrot.spread_pct(g for cm, g in gains.items() if cm in CMS):.10g}")
    print(f"gain_change_to_vddh_pct = {wilrot.spread_pct(gains.values()):.10g}")
    for name in ("vg_excursion_mv", "vref_charge_reset_pc", "vref_charge_run_fc"):
        for cm, figures in each.items():
            print(f"{at(name, cm)} = {figures[name]:.10g}")
        print(f"{name} = {max(figures[name] for figures in each.values()):.10g}")


if __name__ == "__main__":
    main()
