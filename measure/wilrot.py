"""Wilrot whole-circuit figures."""

import argparse
import sys
from collections import namedtuple

import numpy as np

from . import rawfile

UNITS = 8
LATE = 20e-9     # latest VALID fall after CLK's 50% point
SETTLED = 1e-6   # the gates hold still this long before a sampling instant
STILL = 10e-6    # OUT - VREF's largest move over SETTLED before a held reading (a 60th of a trim step)
Sample = namedtuple("Sample", "out vref unit when moved")


class MeasureError(Exception):
    """The run can't give the figure: the reason says why."""


def crossings(t, v, level, rising):
    """Times at which v crosses level upwards (rising) or downwards, by linear interpolation."""
    above = v > level
    idx = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    t0, t1, v0, v1 = t[idx], t[idx + 1], v[idx], v[idx + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def need(run, *names):
    missing = [name for name in names if name not in run]
    if missing:
        raise MeasureError(f"the raw file lacks the vectors {', '.join(missing)}")
    return [run[name] for name in names]


class Run:
    """One transient run: its samples, each with its cycle, OUT, VREF and feedback unit."""

    def __init__(self, run, vdd, vddh):
        self.run = run
        t, valid, clk = need(run, "time", "valid", "clk")
        if np.any(np.diff(t) <= 0):
            raise MeasureError("time does not increase throughout the raw file")
        self.t, self.vdd, self.vddh = t, vdd, vddh
        self.rises = crossings(t, clk, vdd / 2, True)
        if len(self.rises) < 2:
            raise MeasureError("fewer than two CLK rises in the run")
        starts = crossings(t, clk, 0.1 * vdd, True)
        self.period = float(np.median(np.diff(self.rises)))
        self.instants = crossings(t, valid, vdd / 2, False)
        gates = [f"{kind}{j}" for kind in ("sp", "sn", "so") for j in range(UNITS)]
        self.gates = dict(zip(gates, need(run, *gates)))
        out, vref = need(run, "out", "vref")
        self.samples = {}
        for when in self.instants:
            n = int(np.argmin(np.abs(self.rises - when))) - 1  # VALID falls at the rise that ends cycle n
            if n < 0 or abs(self.rises[n + 1] - when) > 0.05 * self.period:
                raise MeasureError(f"VALID fell at {when * 1e6:.3f} us, away from any CLK rise")
            # C-5: the cause (CLK leaving its low level) must come first, and VALID must follow it at once
            began = starts[starts <= self.rises[n + 1]]
            if not len(began) or when < began[-1] or when > self.rises[n + 1] + LATE:
                raise MeasureError(f"cycle {n}: VALID fell at {when * 1e6:.4f} us, not within 0 to {LATE * 1e9:g} ns after "
                                   f"its CLK rise began ({(began[-1] if len(began) else np.nan) * 1e6:.4f} us)")
            self.samples[n] = Sample(float(np.interp(when, t, out)), float(np.interp(when, t, vref)), self.unit_at(when),
                                     when, self.moved_before(when))

    def unit_at(self, when):
        """The feedback unit at an instant: the one unit whose OUT switch is on while its input switches
        are off, all other OUT switches off. None where the gates show anything else."""
        on = {name: float(np.interp(when, self.t, v)) > self.vddh / 2 for name, v in self.gates.items()}
        closed = [j for j in range(UNITS) if on[f"so{j}"]]
        if len(closed) != 1 or on[f"sp{closed[0]}"] or on[f"sn{closed[0]}"]:
            return None
        return closed[0]

    def moved_before(self, when):
        """The gates that crossed half of VDDH within SETTLED before the instant (C-5)."""
        lo = np.searchsorted(self.t, when - SETTLED)
        hi = np.searchsorted(self.t, when)
        half = self.vddh / 2
        moved = []
        for name, v in self.gates.items():
            seg = np.r_[np.interp(when - SETTLED, self.t, v), v[lo:hi], np.interp(when, self.t, v)] > half
            if np.any(seg != seg[0]):
                moved.append(name)
        return moved

    def window(self, first, last):
        """The samples of cycles first..last, as {unit: OUT - VREF}; each unit once, every cycle valid."""
        found = {}
        for n in range(first, last + 1):
            if n not in self.samples:
                raise MeasureError(f"cycle {n} has no VALID fall to sample at (run ends at {self.t[-1] * 1e6:.1f} us)")
            out, vref, unit, when, moved = self.samples[n]
            if moved:
                raise MeasureError(f"cycle {n}: gates {', '.join(moved)} moved in the {SETTLED * 1e6:g} us before the "
                                   f"sampling instant {when * 1e6:.3f} us")
            if unit is None:
                raise MeasureError(f"cycle {n}: at the sampling instant {when * 1e6:.3f} us the gates show no single feedback unit")
            if unit in found:
                raise MeasureError(f"cycle {n}: unit {unit} closes the feedback twice in cycles {first}..{last}")
            found[unit] = out - vref
        return found

    def held(self, n, code=16, ahead=100e-9, closed=0.1e-3, still=STILL):
        """OUT - VREF near the end of cycle n's phi1 (100 ns before its CLK fall), where RST holds the OTA
        in unity feedback (phi1 of a trim bit's first cycle, and phi1 of every RUN cycle): refused unless
        the code is `code`, OUT and VG agree within `closed`, and OUT - VREF has moved by no more than
        `still` in the SETTLED before the reading."""
        vg, out, vref = need(self.run, "vg", "out", "vref")
        (clk,) = need(self.run, "clk")
        if n + 1 >= len(self.rises):
            raise MeasureError(f"cycle {n} does not end in the run")
        falls = crossings(self.t, clk, self.vdd / 2, False)
        falls = falls[(falls > self.rises[n]) & (falls < self.rises[n + 1])]
        if not len(falls):
            raise MeasureError(f"cycle {n} has no CLK fall")
        when = falls[0] - ahead
        at = lambda v: float(np.interp(when, self.t, v))
        read = trim_code(self.run, self.vdd, when)
        if read != code:
            raise MeasureError(f"cycle {n}: the trim code at {when * 1e6:.3f} us is {read}, not {code}")
        if abs(at(out) - at(vg)) > closed:
            raise MeasureError(f"cycle {n}: OUT - VG is {(at(out) - at(vg)) * 1e3:.3f} mV at {when * 1e6:.3f} us: "
                               f"the loop is not closed through RST")
        lo, hi = np.searchsorted(self.t, [when - SETTLED, when])
        grid = np.r_[when - SETTLED, self.t[lo:hi], when]
        diff = np.interp(grid, self.t, out) - np.interp(grid, self.t, vref)
        moved = float(np.max(np.abs(diff - diff[-1])))
        if moved > still:
            raise MeasureError(f"cycle {n}: OUT - VREF moved by {moved * 1e6:.1f} uV in the {SETTLED * 1e6:g} us before "
                               f"{when * 1e6:.3f} us (at most {still * 1e6:g} uV): OUT has not settled")
        return at(out) - at(vref)

    def offset_before(self, before, zero, after):
        """OUT - VREF of the amplifier at code 16, from a trimmed run (E-3): the offset after trim `after`
        (mean OUT - VREF sampled over the zero window), plus the change of the OTA's offset from code 16
        to the final code, read in unity feedback at the same point of phi1: at code 16 in cycle `before`
        (the trim's first cycle), at the final code as the mean over the zero window's RUN cycles. It
        carries RST's charge, the gate lines' coupling and the leakage as `after` does.
        Returns (before, held at 16, held at the final code), in V at OUT."""
        final = trim_code(self.run, self.vdd)
        held16 = self.held(before, 16)
        held_final = float(np.mean([self.held(n, final) for n in range(zero[0], zero[1] + 1)]))
        return after + held16 - held_final, held16, held_final

    def units(self, first, last):
        """Distinct feedback units over cycles first..last, read from the gates; invalid samples count none."""
        return len({self.samples[n].unit for n in range(first, last + 1) if n in self.samples and self.samples[n].unit is not None})

    def breaks(self, first, last, span=1.5e-6):
        """Largest |VG - VREF| and |OUT - VREF| in the span after each CLK rise that ends cycles first..last
        (C-1: the loop stays closed through the break), in V."""
        vg, out, vref = need(self.run, "vg", "out", "vref")
        worst_vg = worst_out = 0.0
        for n in range(first, last + 1):
            if n + 1 >= len(self.rises) or self.rises[n + 1] + span > self.t[-1]:
                raise MeasureError(f"the break after cycle {n} is not in the run")
            lo, hi = np.searchsorted(self.t, [self.rises[n + 1], self.rises[n + 1] + span])
            worst_vg = max(worst_vg, float(np.max(np.abs(vg[lo:hi] - vref[lo:hi]))))
            worst_out = max(worst_out, float(np.max(np.abs(out[lo:hi] - vref[lo:hi]))))
        return worst_vg, worst_out

    def vref_charge(self, first, last):
        """Largest |charge into the VREF pin| over one cycle, cycles first..last, in C."""
        (i_vref,) = need(self.run, "i_vref")
        worst = 0.0
        for n in range(first, last + 1):
            if n + 1 >= len(self.rises):
                raise MeasureError(f"cycle {n} does not end in the run")
            # every solver point: a uniform grid missed the break's spikes by up to 1.2 fC
            worst = max(worst, abs(self.integral(i_vref, self.rises[n], self.rises[n + 1])))
        return worst

    def integral(self, v, t0, t1):
        """Integral of v from t0 to t1 over every point the solver wrote, trapezoidal."""
        lo, hi = np.searchsorted(self.t, t0, side="right"), np.searchsorted(self.t, t1, side="left")
        grid = np.r_[t0, self.t[lo:hi], t1]
        return float(np.trapezoid(np.r_[np.interp(t0, self.t, v), v[lo:hi], np.interp(t1, self.t, v)], grid))

    def first_run(self):
        """The first RUN cycle: the one that starts at the CLK rise that raises DONE."""
        (done,) = need(self.run, "done")
        ups = crossings(self.t, done, self.vdd / 2, True)
        if not len(ups):
            raise MeasureError("DONE never rose: the run has no RUN cycle")
        n = int(np.argmin(np.abs(self.rises - ups[0])))
        if abs(self.rises[n] - ups[0]) > 0.05 * self.period:
            raise MeasureError(f"DONE rose at {ups[0] * 1e6:.3f} us, away from any CLK rise")
        return n, float(ups[0])

    def vref_charge_reset(self):
        """Largest |charge into the VREF pin| over one cycle from the start of the run to the end of the
        first RUN cycle (reset, trim and the entry into RUN, D-3, E-4); the span before the first CLK rise
        counts as one cycle (-1). Returns (charge in C, cycle)."""
        (i_vref,) = need(self.run, "i_vref")
        first, _ = self.first_run()
        if first + 1 >= len(self.rises):
            raise MeasureError(f"the first RUN cycle {first} does not end in the run")
        edges = np.r_[self.t[0], self.rises[: first + 2]]
        charges = [self.integral(i_vref, a, b) for a, b in zip(edges[:-1], edges[1:])]
        k = int(np.argmax(np.abs(charges)))
        return abs(charges[k]), k - 1

    def vref_charge_run(self, zero, signal):
        """Net charge into the VREF pin a RUN cycle (E-4): the integral over the zero window and over the
        signal window, each over its number of cycles. Returns (larger magnitude, zero's, signal's) in C."""
        (i_vref,) = need(self.run, "i_vref")
        each = []
        for first, last in (zero, signal):
            if last + 1 >= len(self.rises):
                raise MeasureError(f"cycle {last} does not end in the run")
            each.append(self.integral(i_vref, self.rises[first], self.rises[last + 1]) / (last - first + 1))
        return max(abs(q) for q in each), each[0], each[1]

    def vg_excursion(self, cycles):
        """Largest |VG - VREF| in the given cycles outside the break (D-2), at every solver point. The
        break runs from the CLK rise until the last SP or SO gate that closes after it is above 90% of
        VDDH; the phi2 edges, where SN closes, are read. Returns (excursion in V, signed, time)."""
        vg, vref, clk = need(self.run, "vg", "vref", "clk")
        falls = crossings(self.t, clk, self.vdd / 2, False)
        closed = 0.9 * self.vddh
        worst, signed, when = -1.0, 0.0, np.nan
        for n in cycles:
            if n + 1 >= len(self.rises):
                raise MeasureError(f"cycle {n} does not end in the run")
            start, end = self.rises[n], self.rises[n + 1]
            fall = falls[(falls > start) & (falls < end)]
            if not len(fall):
                raise MeasureError(f"cycle {n} has no CLK fall")
            ends = {}
            for kind in ("sp", "so"):
                ups = [c for j in range(UNITS) for c in crossings(self.t, self.gates[f"{kind}{j}"], closed, True)
                       if start < c < fall[0]]
                if not ups:
                    raise MeasureError(f"cycle {n}: no {kind.upper()} gate closes after its CLK rise: the break's end "
                                       f"can't be placed")
                ends[kind] = max(ups)
            lo, hi = np.searchsorted(self.t, max(ends.values()), side="right"), np.searchsorted(self.t, end, side="right")
            seg = vg[lo:hi] - vref[lo:hi]
            if not len(seg):
                raise MeasureError(f"cycle {n}: no solver point after the break")
            k = int(np.argmax(np.abs(seg)))
            if abs(seg[k]) > worst:
                worst, signed, when = abs(float(seg[k])), float(seg[k]), float(self.t[lo + k])
        return worst, signed, when

    def done_settling(self, zero, band=10e-6):
        """Time from DONE's rise until OUT's zero readings (OUT - VREF sampled, cycles zero) stay within
        `band` of the window's last reading (D-7). Refused where only the last reading is within it."""
        self.window(*zero)
        _, rise = self.first_run()
        cycles = list(range(zero[0], zero[1] + 1))
        readings = np.array([self.samples[n].out - self.samples[n].vref for n in cycles])
        outside = np.nonzero(np.abs(readings - readings[-1]) > band)[0]
        k = int(outside[-1]) + 1 if len(outside) else 0
        if k >= len(cycles) - 1:
            raise MeasureError(f"OUT's zero readings do not stay within {band * 1e6:g} uV of the last one (cycle "
                               f"{cycles[-1]}) before it: cycle {cycles[-2]} reads {(readings[-2] - readings[-1]) * 1e6:+.1f} uV off")
        return self.samples[cycles[k]].when - rise


def averaged_gain(zero, signal, vx):
    """Offset-corrected averaged gain: mean over units of (Vout_j(Vx) - Vout_j(0)) / Vx, paired by unit."""
    if vx == 0:
        raise MeasureError("Vx = 0 gives no gain")
    if sorted(zero) != sorted(signal) or len(zero) != UNITS:
        raise MeasureError(f"units at zero {sorted(zero)} and at Vx {sorted(signal)} are not the same eight")
    return float(np.mean([(signal[j] - zero[j]) / vx for j in range(UNITS)]))


def spread_pct(gains):
    """(Gmax - Gmin) / Gmean in percent: the non-linearity or the gain change over a set of gains."""
    gains = np.asarray(list(gains), dtype=float)
    if len(gains) < 2 or not np.all(np.isfinite(gains)):
        raise MeasureError("a spread needs two or more finite gains")
    return float((gains.max() - gains.min()) / gains.mean() * 100)


def gap_min_ns(run, vddh, start=0.0):
    """Least time, on any bottom plate, from one of its switches opening to another of them closing,
    after the level shifters (R-1): a gate counts open below 10% of VDDH and closing from 10% up."""
    t = run["time"]
    least = np.inf
    for j in range(UNITS):
        opens, closes = [], []
        for kind in ("sp", "sn", "so"):
            v = run[f"{kind}{j}"]
            opens += [(x, kind) for x in crossings(t, v, 0.1 * vddh, False) if x >= start]
            closes += [(x, kind) for x in crossings(t, v, 0.1 * vddh, True) if x >= start]
        for when, kind in closes:
            before = [w for w, k in opens if w <= when and k != kind]
            if before:
                least = min(least, when - max(before))
    if not np.isfinite(least):
        raise MeasureError("no switch of any unit opened and then let another close")
    return least * 1e9


def short_pulses(run, vddh, shortest=1e-6):
    """Times a unit switch's gate stays on for less than `shortest`, over the whole run (C-5: a latch
    in a false state shows as one; no switch closes for less than a clock phase by design, while a
    short off time is a break); a gate counts on from 10% of VDDH."""
    t = run["time"]
    found = 0
    for j in range(UNITS):
        for kind in ("sp", "sn", "so"):
            v = run[f"{kind}{j}"]
            ons, offs = crossings(t, v, 0.1 * vddh, True), crossings(t, v, 0.1 * vddh, False)
            for when in ons:
                later = offs[offs > when]
                found += int(len(later) > 0 and later[0] - when < shortest)
    return found


def mean_current_ma(run, t0, t1):
    t, i_vdd, i_vddh = need(run, "time", "i_vdd", "i_vddh")
    if not t[0] <= t0 < t1 <= t[-1]:
        raise MeasureError("the current's window lies outside the run")
    grid = np.linspace(t0, t1, 20001)
    total = np.interp(grid, t, i_vdd) + np.interp(grid, t, i_vddh)
    return float(np.trapezoid(total, grid) / (t1 - t0) * 1e3)


def cycles_to_done(run, release, vdd):
    """CLK rises from the reset release at `release` to DONE's rise, counting the one that raises it."""
    t, clk, done = need(run, "time", "clk", "done")
    ups = crossings(t, done, vdd / 2, True)
    ups = ups[ups > release]
    if not len(ups):
        raise MeasureError("DONE never rose after the reset release")
    rises = crossings(t, clk, vdd / 2, True)
    return int(np.count_nonzero((rises > release) & (rises <= ups[0] + 1e-12)))


def _span(text):
    first, last = (int(x) for x in text.split(":"))
    if last < first:
        raise argparse.ArgumentTypeError(f"cycles {text}: the last is before the first")
    return first, last


def figures_gain(args, raw):
    r = Run(raw, args.vdd, args.vddh)
    zero, signal = r.window(*args.zero), r.window(*args.signal)
    gain = averaged_gain(zero, signal, args.vx)
    vg_break, out_break = r.breaks(args.zero[0], args.signal[1] - 1)
    off_after = float(np.mean(list(zero.values())))
    # a refused held reading leaves out the offset before trim alone, which no other figure uses;
    # its row then has no value for this run, and the reason goes to stderr (post.log)
    try:
        off_before, held16, held_final = r.offset_before(args.before, args.zero, off_after)
        before = {"offset_before_mv": abs(off_before) / 7 * 1e3, "held16_out_mv": held16 * 1e3,
                  "held_final_out_mv": held_final * 1e3}
    except MeasureError as error:
        print(f"measure.wilrot gain: offset_before_mv not read: {error}", file=sys.stderr)
        before = {}
    # D-7's figure is the datasheet's alone: absent, with the reason on stderr, where OUT never settles
    try:
        settling = {"done_settling_us": r.done_settling(args.zero) * 1e6}
    except MeasureError as error:
        print(f"measure.wilrot gain: done_settling_us not read: {error}", file=sys.stderr)
        settling = {}
    t_sig0, t_sig1 = r.rises[args.signal[0]], r.rises[args.signal[1] + 1]
    return {
        "gain_avg": gain,
        "feedback_units": min(r.units(*args.zero), r.units(*args.signal)),
        "trim_cycles": cycles_to_done(raw, args.release, args.vdd),
        **before,
        "offset_after_mv": abs(off_after) / 7 * 1e3,
        "out_offset_after_mv": abs(off_after) * 1e3,
        "supply_ma": mean_current_ma(raw, t_sig0, t_sig1),
        "gap_min_ns": gap_min_ns(raw, args.vddh),
        "short_pulses": short_pulses(raw, args.vddh),
        "break_vg_mv": vg_break * 1e3,
        "break_out_mv": out_break * 1e3,
        "vref_charge_pc": r.vref_charge(*args.zero) * 1e12,
        **run_figures(r, args.zero, args.signal),
        **settling,
        "samples_checked": len(zero) + len(signal),
    }


def run_figures(r, zero, signal):
    """The VG excursion and VREF charge figures of a run (D-2, D-3, E-4), shared by the gain and cm benches."""
    excursion, signed, when = r.vg_excursion([*range(zero[0], zero[1] + 1), *range(signal[0], signal[1] + 1)])
    reset, cycle = r.vref_charge_reset()
    run, q_zero, q_signal = r.vref_charge_run(zero, signal)
    return {
        "vg_excursion_mv": excursion * 1e3,
        "vg_excursion_signed_mv": signed * 1e3,
        "vg_excursion_at_us": when * 1e6,
        "vref_charge_reset_pc": reset * 1e12,
        "vref_charge_reset_cycle": cycle,
        "vref_charge_run_fc": run * 1e15,
        "vref_charge_zero_fc": q_zero * 1e15,
        "vref_charge_signal_fc": q_signal * 1e15,
    }


def figures_linearity(args, raw):
    r = Run(raw, args.vdd, args.vddh)
    zero = r.window(*args.zero)
    gains = {}
    for vx, first, last in args.levels:
        gains[vx] = averaged_gain(zero, r.window(first, last), vx)
    out = {f"gain_at_{vx * 1e3:g}mv".replace(".", "p"): g for vx, g in gains.items()}
    out["nl_pct"] = spread_pct(gains.values())
    return out


def trim_code(run, vdd, when=None):
    """The trim code on TRIM_OUT4..0 at an instant, by default the end of the run."""
    t, *bits = need(run, "time", "to0", "to1", "to2", "to3", "to4")
    at = (lambda v: v[-1]) if when is None else (lambda v: float(np.interp(when, t, v)))
    return sum((1 << k) for k, v in enumerate(bits) if at(v) > vdd / 2)


def figures_trim(args, raw):
    r = Run(raw, args.vdd, args.vddh)
    zero = r.window(*args.zero)
    return {"out_offset_mv": abs(float(np.mean(list(zero.values())))) * 1e3, "trim_code": trim_code(raw, args.vdd)}


def main(argv=None):
    p = argparse.ArgumentParser(prog="measure.wilrot", description=__doc__.split("\n")[0])
    p.add_argument("bench", choices=["gain", "linearity", "trim"])
    p.add_argument("raw")
    p.add_argument("--vdd", type=float, required=True)
    p.add_argument("--vddh", type=float, required=True)
    p.add_argument("--vx", type=float)
    p.add_argument("--before", type=int, help="the trim's first cycle, whose phi1 holds the OTA in unity feedback at code 16")
    p.add_argument("--zero", type=_span)
    p.add_argument("--signal", type=_span)
    p.add_argument("--release", type=float, help="time of the reset release that starts the trim")
    p.add_argument("--levels", help="VX:FIRST:LAST,... cycles at each input level (linearity)")
    args = p.parse_args(argv)
    try:
        raw = rawfile.read(args.raw)
        if args.bench == "gain":
            if None in (args.vx, args.before, args.zero, args.signal, args.release):
                p.error("gain needs --vx --before --zero --signal --release")
            result = figures_gain(args, raw)
        elif args.bench == "trim":
            if args.zero is None:
                p.error("trim needs --zero")
            result = figures_trim(args, raw)
        elif args.bench == "linearity":
            if args.zero is None or not args.levels:
                p.error("linearity needs --zero and --levels")
            args.levels = [(float(a), int(b), int(c)) for a, b, c in (x.split(":") for x in args.levels.split(","))]
            result = figures_linearity(args, raw)
    except (rawfile.RawError, MeasureError, ValueError) as error:
        print(f"measure.wilrot {args.bench}: error: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.10g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
