"""Synthetic whole-circuit waveforms."""

import numpy as np

T, T0, EDGE = 10e-6, 1e-6, 5e-9
VDD, VDDH, VREF = 1.8, 5.0, 0.5
BUMP_OUT, BUMP_VG, I_VREF = 0.1, -0.03, 1e-6   # in each break; 1 uA for 100 ns each cycle: 0.1 pC


def ramp(t, edges, low, high):
    """A logic waveform from (time, level) edges with 5 ns ramps."""
    v = np.full_like(t, low)
    for when, up in edges:
        frac = np.clip((t - when) / EDGE, 0, 1)
        v = np.where(t >= when, (high * frac + low * (1 - frac)) if up else (low * frac + high * (1 - frac)), v)
    return v


def make(cycles, vx_of_cycle, gains, offsets, first_run=0, done_at=None, release=None, step=2e-9):
    t = np.arange(0, T0 + (cycles + 1) * T + 2e-6, step)
    rises = [T0 + n * T for n in range(cycles + 2)]
    clk = ramp(t, [x for r in rises for x in ((r, True), (r + T / 2, False))], 0, VDD)
    valid = ramp(t, [x for r in rises for x in ((r + T / 2 + 100e-9, True), (r + T, False))], 0, VDD)
    run = {"time": t, "clk": clk, "valid": valid, "vref": np.full_like(t, VREF)}
    out = np.full_like(t, VREF)
    gates = {f"{k}{j}": np.zeros_like(t) for k in ("sp", "sn", "so") for j in range(8)}
    for n in range(cycles + 1):
        start, mid, end = rises[n], rises[n] + T / 2, rises[n + 1]
        j = (n - first_run) % 8
        phase1 = (t >= start + 100e-9) & (t < mid)  # RST closes after the break
        phase2 = (t >= mid) & (t < end + 100e-9)  # OUT holds until RST closes again
        out = np.where(phase1, VREF + offsets[j], out)
        out = np.where(phase2 & (t >= mid), VREF + offsets[j] + gains[j] * vx_of_cycle(n), out)
        for i in range(8):
            on_so = (t >= start + 100e-9) & (t < end + 20e-9) if i == j else np.zeros_like(t, bool)
            on_sp = (t >= start + 100e-9) & (t < mid) if i != j else np.zeros_like(t, bool)
            on_sn = (t >= mid + 200e-9) & (t < end + 20e-9) if i != j else np.zeros_like(t, bool)
            gates[f"so{i}"] = np.where(on_so, VDDH, gates[f"so{i}"])
            gates[f"sp{i}"] = np.where(on_sp, VDDH, gates[f"sp{i}"])
            gates[f"sn{i}"] = np.where(on_sn, VDDH, gates[f"sn{i}"])
    vg = np.full_like(t, VREF)
    i_vref = np.zeros_like(t)
    for n in range(cycles + 1):  # known break bumps and VREF charge
        r = rises[n + 1]
        out = np.where((t >= r + 200e-9) & (t < r + 300e-9), VREF + BUMP_OUT, out)
        vg = np.where((t >= r + 200e-9) & (t < r + 300e-9), VREF + BUMP_VG, vg)
        i_vref = np.where((t >= rises[n] + 1e-6) & (t < rises[n] + 1.1e-6), I_VREF, i_vref)
    run["out"] = out
    run["vg"] = vg
    run["i_vref"] = i_vref
    run.update(gates)
    run["rst_n"] = ramp(t, [(release, True)], 0, VDD) if release else np.full_like(t, VDD)
    run["done"] = ramp(t, [(done_at, True)], 0, VDD) if done_at else np.zeros_like(t)
    run["i_vdd"] = np.full_like(t, 0.3e-3)
    run["i_vddh"] = np.full_like(t, 0.02e-3)
    return run


def write_raw(path, run, cut=0):
    """Write the run as an ngspice binary raw file; cut drops that many bytes from its end."""
    names = list(run)
    data = np.column_stack([run[n] for n in names]).astype("<f8").tobytes()
    head = (f"Title: synthetic\nDate: none\nPlotname: Transient Analysis\nFlags: real\n"
            f"No. Variables: {len(names)}\nNo. Points: {len(run['time'])}\nVariables:\n"
            + "".join(f"\t{i}\t{n}\t{'time' if n == 'time' else 'voltage'}\n" for i, n in enumerate(names)) + "Binary:\n")
    body = head.encode() + data
    open(path, "wb").write(body[: len(body) - cut] if cut else body)
