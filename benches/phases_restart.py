"""Phases reset and restart"""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from measure import rawfile  # noqa: E402
from measure.wilrot import MeasureError, crossings  # noqa: E402

UNITS = 8
KINDS = ("gp", "gn", "go")
CASES = ("a", "b", "c")
PLACED = ("clk_high", "clk_low", "window")
SHORTEST = 1e-6
# the window counts open from its NOR's (GN's) first tenth: the latches pass while GN still ramps
START = 0.1


def at(t, v, when):
    return float(np.interp(when, t, v))


def first_after(times, when, what):
    later = times[times > when]
    if not len(later):
        raise MeasureError(f"no {what} after {when * 1e6:.4f} us")
    return float(later[0])


def gates(run):
    names = [f"{k}{j}" for k in KINDS for j in range(UNITS)]
    missing = [n for n in names + ["time", "clk", "rst_n", "mode0", "rst", "trm", "win"] if n not in run]
    if missing:
        raise MeasureError(f"the raw file lacks {', '.join(missing)}")
    return names


def open_time(run, names, vdd, vddh, t_r, t_end):
    """Time from the reset instant until every unit gate, RST and TRM is below 10% of its supply
    and stays so until t_end; infinite if one is still on at t_end."""
    t = run["time"]
    worst = 0.0
    for name in names + ["rst", "trm"]:
        level = 0.1 * (vdd if name in ("rst", "trm") else vddh)
        v = run[name]
        if at(t, v, t_end) > level:
            return np.inf
        falls = crossings(t, v, level, False)
        falls = falls[(falls >= t_r) & (falls < t_end)]
        if len(falls):
            worst = max(worst, falls[-1] - t_r)
        elif at(t, v, t_r) > level:
            return np.inf
    return worst


def closings(run, names, level, t0, t1):
    t = run["time"]
    found = 0
    for name in names:
        rises = crossings(t, run[name], level, True)
        found += int(np.count_nonzero((rises > t0) & (rises <= t1)))
    return found


def short_pulses(run, names, vddh):
    """Unit gates on (from 10% of VDDH) for less than 1 us anywhere in the run."""
    t = run["time"]
    found = 0
    for name in names:
        ons = crossings(t, run[name], 0.1 * vddh, True)
        offs = crossings(t, run[name], 0.1 * vddh, False)
        for when in ons:
            later = offs[offs > when]
            found += int(len(later) > 0 and later[0] - when < SHORTEST)
    return found


def figures(run, vdd, vddh):
    names = gates(run)
    t, clk, win = run["time"], run["clk"], run["win"]
    resets = crossings(t, run["rst_n"], 0.5 * vdd, False)
    releases = crossings(t, run["rst_n"], 0.5 * vdd, True)
    if len(resets) != len(CASES) or len(releases) != len(CASES):
        raise MeasureError(f"{len(resets)} resets and {len(releases)} releases, where the bench makes {len(CASES)}")
    trims = crossings(t, run["mode0"], 0.5 * vdd, True)
    clk_rises = crossings(t, clk, 0.5 * vdd, True)
    win_opens = crossings(t, win, START * vdd, True)
    out = {}
    placed = 0
    wrong = 0
    early = 0
    early_rt = 0
    opens = []
    for k, (case, t_r, t_rel) in enumerate(zip(CASES, resets, releases)):
        if t_rel <= t_r:
            raise MeasureError(f"release {case} before its reset")
        # where the reset fell: CLK high, CLK low, or inside the open latch window
        c, w = at(t, clk, t_r) > 0.5 * vdd, at(t, win, t_r) > 0.5 * vdd
        placed += int({"clk_high": c and not w, "clk_low": not c and not w, "window": w}[PLACED[k]])
        # the restart: the controller's TRIM (MODE0 rise) at the third CLK rise after release
        t_trim = first_after(trims, t_rel, f"restart into TRIM after release {case}")
        third = clk_rises[clk_rises > t_rel]
        if len(third) < 3 or not third[2] < t_trim < third[2] + 50e-9:
            raise MeasureError(f"restart {case} is not at the third CLK rise after release")
        t_win = first_after(win_opens, t_trim, f"latch window after restart {case}")
        t_next = resets[k + 1] if k + 1 < len(CASES) else t[-1]
        # every switch open, and none closing again before the restart's first window
        opens.append(open_time(run, names, vdd, vddh, t_r, t_trim))
        n = closings(run, names, 0.1 * vddh, t_r, t_win)
        m = closings(run, ["rst", "trm"], 0.1 * vdd, t_r, t_win)
        early += n
        early_rt += m
        # the first unit whose OUT gate closes after the restart
        first, when = -1, np.inf
        for j in range(UNITS):
            rises = crossings(t, run[f"go{j}"], 0.1 * vddh, True)
            rises = rises[(rises > t_trim) & (rises < t_next)]
            if len(rises) and rises[0] < when:
                first, when = j, rises[0]
        wrong += int(first != 0)
        out[f"reset_open_ns_{case}"] = opens[-1] * 1e9
        out[f"early_enables_{case}"] = n
        out[f"early_rst_trm_{case}"] = m
        out[f"first_unit_{case}"] = first
        out[f"first_unit_after_trim_us_{case}"] = (when - t_trim) * 1e6 if first >= 0 else -1
    out["reset_cases_placed"] = placed
    out["reset_open_ns"] = max(opens) * 1e9
    out["early_enables"] = early
    out["early_rst_trm"] = early_rt
    out["wrong_first_units"] = wrong
    out["short_gate_pulses"] = short_pulses(run, names, vddh)
    return out


def main(argv=None):
    p = argparse.ArgumentParser(prog="phases_restart", description=__doc__)
    p.add_argument("raw")
    p.add_argument("--vdd", type=float, required=True)
    p.add_argument("--vddh", type=float, required=True)
    args = p.parse_args(argv)
    try:
        result = figures(rawfile.read(args.raw), args.vdd, args.vddh)
    except (rawfile.RawError, MeasureError, ValueError) as error:
        print(f"phases_restart: error: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        if not np.isfinite(value):
            print(f"phases_restart: error: {name} is not finite (a switch still on)", file=sys.stderr)
            return 1
    for name, value in result.items():
        print(f"{name} = {value:.10g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
