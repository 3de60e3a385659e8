"""Tests of the measurement code."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))
import synth  # noqa: E402

from measure import rawfile, wilrot  # noqa: E402

VX = 4.088e-3
GAINS = [7.0] * 8
OFFSETS = [1e-3] * 8


def gain_run(gains=GAINS, offsets=OFFSETS):
    # cycles 0..7 at zero, 8..15 at Vx
    return synth.make(17, lambda n: VX if n >= 8 else 0.0, gains, offsets)


def test_known_gain_is_seven():
    r = wilrot.Run(gain_run(), synth.VDD, synth.VDDH)
    g = wilrot.averaged_gain(r.window(0, 7), r.window(8, 15), VX)
    assert abs(g - 7.0) < 1e-6  # a factor of 2 anywhere would be off by 3.5


def test_unequal_unit_gains_average_and_pairing():
    gains = [6.99, 7.01, 7.0, 7.02, 6.98, 7.0, 7.005, 6.995]
    offsets = [0.5e-3 * j for j in range(8)]  # unit offsets differ: pairing by unit matters
    r = wilrot.Run(gain_run(gains, offsets), synth.VDD, synth.VDDH)
    g = wilrot.averaged_gain(r.window(0, 7), r.window(8, 15), VX)
    assert abs(g - np.mean(gains)) < 1e-6


def test_swapped_phase_is_caught():
    # Sampling at VALID's rise (the start of phi2) in place of its fall reads the phi1 level.
    run = gain_run()
    run["valid"] = synth.VDD - run["valid"]
    with pytest.raises(wilrot.MeasureError):
        r = wilrot.Run(run, synth.VDD, synth.VDDH)
        wilrot.averaged_gain(r.window(0, 7), r.window(8, 15), VX)


def test_factor_two_in_signal_is_caught():
    r = wilrot.Run(synth.make(17, lambda n: 2 * VX if n >= 8 else 0.0, GAINS, OFFSETS), synth.VDD, synth.VDDH)
    g = wilrot.averaged_gain(r.window(0, 7), r.window(8, 15), VX)
    assert abs(g - 14.0) < 1e-6


def test_sign_of_input_is_kept():
    r = wilrot.Run(synth.make(17, lambda n: -VX if n >= 8 else 0.0, GAINS, OFFSETS), synth.VDD, synth.VDDH)
    assert wilrot.averaged_gain(r.window(0, 7), r.window(8, 15), VX) == pytest.approx(-7.0, abs=1e-6)


def test_frozen_unit_fails_rotation():
    run = gain_run()
    run["so3"] = np.zeros_like(run["so3"])  # unit 3's OUT switch never closes
    r = wilrot.Run(run, synth.VDD, synth.VDDH)
    assert r.units(0, 7) == 7
    with pytest.raises(wilrot.MeasureError, match="no single feedback unit"):
        r.window(0, 7)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_spread_in_both_orders(order):
    gains = [7.0, 7.007, 6.9965, 7.001][::order]
    assert wilrot.spread_pct(gains) == pytest.approx((7.007 - 6.9965) / np.mean(gains) * 100, rel=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_gain_picked_from_levels(order):
    levels = [2.5e-3, 5e-3, 10e-3][::order]
    true = {2.5e-3: 7.0, 5e-3: 7.004, 10e-3: 6.999}
    zero = {j: 0.0 for j in range(8)}
    gains = [wilrot.averaged_gain(zero, {j: true[v] * v for j in range(8)}, v) for v in levels]
    assert wilrot.spread_pct(gains) == pytest.approx((7.004 - 6.999) / np.mean(list(true.values())) * 100, rel=1e-6)


def test_gap_and_current_and_done():
    run = synth.make(17, lambda n: 0.0, GAINS, OFFSETS, done_at=synth.T0 + 5 * synth.T + 2e-9, release=2e-6)
    assert wilrot.gap_min_ns(run, synth.VDDH) == pytest.approx(76, abs=0.5)  # closes at +100 ns (10% at +0.5), last open at +20 ns (10% at +24.5)
    assert wilrot.mean_current_ma(run, 20e-6, 100e-6) == pytest.approx(0.32, rel=1e-6)
    assert wilrot.cycles_to_done(run, 2e-6, synth.VDD) == 5  # rises at 11, 21, 31, 41 and 51 us


def test_short_gate_pulse_counted():
    # C-5: a false latch state shows as a gate on for a few ns; a clean rotation has none
    run = gain_run()
    assert wilrot.short_pulses(run, synth.VDDH) == 0
    t = run["time"]
    r6 = synth.T0 + 6 * synth.T
    blip = (t >= r6 + 60e-9) & (t < r6 + 90e-9)
    run["so3"] = np.where(blip, synth.VDDH, run["so3"])
    assert wilrot.short_pulses(run, synth.VDDH) == 1


def test_raw_round_trip(tmp_path):
    run = gain_run()
    synth.write_raw(tmp_path / "ok.raw", run)
    back = rawfile.read(tmp_path / "ok.raw")
    assert np.array_equal(back["out"], run["out"])


def test_truncated_raw_fails(tmp_path):
    synth.write_raw(tmp_path / "cut.raw", gain_run(), cut=1000)
    with pytest.raises(rawfile.RawError, match="cut short"):
        rawfile.read(tmp_path / "cut.raw")


def test_garbled_raw_fails(tmp_path):
    (tmp_path / "bad.raw").write_bytes(b"Title: x\nNo. Variables: 2\nNo. Points: 3\nVariables:\n\t0\ttime\ttime\n\tzz\n")
    with pytest.raises(rawfile.RawError):
        rawfile.read(tmp_path / "bad.raw")


def test_missing_raw_fails(tmp_path):
    with pytest.raises(rawfile.RawError, match="can't open"):
        rawfile.read(tmp_path / "none.raw")


def test_short_run_fails_with_reason():
    run = synth.make(5, lambda n: 0.0, GAINS, OFFSETS)
    r = wilrot.Run(run, synth.VDD, synth.VDDH)
    with pytest.raises(wilrot.MeasureError, match="no VALID fall"):
        r.window(0, 7)


def test_command_line_exits_nonzero_on_cut_file(tmp_path, capsys):
    synth.write_raw(tmp_path / "cut.raw", gain_run(), cut=10)
    code = wilrot.main(["gain", str(tmp_path / "cut.raw"), "--vdd", "1.8", "--vddh", "5", "--vx", "4.088e-3",
                        "--before", "0", "--zero", "0:7", "--signal", "8:15", "--release", "0"])
    assert code == 1 and "cut short" in capsys.readouterr().err


def test_valid_before_its_clock_is_refused():
    # C-5: a VALID fall 5 ns ahead of the CLK rise that should cause it
    run = gain_run()
    t = run["time"]
    r5 = synth.T0 + 5 * synth.T
    early = (t >= r5 - 10e-9) & (t < r5 + 10e-9)
    falls_early = np.clip((r5 - t) / synth.EDGE, 0, 1) * synth.VDD  # 50% at 2.5 ns before the CLK ramp starts
    run["valid"] = np.where(early, falls_early, run["valid"])
    with pytest.raises(wilrot.MeasureError, match="not within 0 to"):
        wilrot.Run(run, synth.VDD, synth.VDDH)


def test_gate_moving_before_sampling_is_refused():
    # C-5: every SP closing 2 ns after the edge and opening again: the gates were not still when sampled
    run = gain_run()
    t = run["time"]
    r6 = synth.T0 + 6 * synth.T
    blip = (t >= r6 - 300e-9) & (t < r6 - 100e-9)
    run["sp1"] = np.where(blip, synth.VDDH, run["sp1"])
    r = wilrot.Run(run, synth.VDD, synth.VDDH)
    with pytest.raises(wilrot.MeasureError, match="moved in the 1 us before"):
        r.window(0, 7)


def test_break_and_vref_charge_known():
    r = wilrot.Run(gain_run(), synth.VDD, synth.VDDH)
    vg, out = r.breaks(0, 6)
    assert vg == pytest.approx(abs(synth.BUMP_VG), rel=1e-9) and out == pytest.approx(synth.BUMP_OUT, rel=1e-9)
    assert r.vref_charge(0, 7) == pytest.approx(synth.I_VREF * 100e-9, rel=1e-3)


def test_break_outside_run_fails():
    r = wilrot.Run(gain_run(), synth.VDD, synth.VDDH)
    with pytest.raises(wilrot.MeasureError, match="not in the run"):
        r.breaks(0, 40)


def trim_start(run, code=16, n=3, open_loop=False):
    """Cycle n's phi1 with the OTA in unity feedback through RST (VG = OUT) at the given code."""
    t = run["time"]
    phase1 = (t >= synth.T0 + n * synth.T + 100e-9) & (t < synth.T0 + n * synth.T + synth.T / 2)
    run["out"] = np.where(phase1, synth.VREF + 2e-3, run["out"])
    run["vg"] = np.where(phase1, synth.VREF + (1.5e-3 if open_loop else 2e-3), run["vg"])
    for k in range(5):
        run[f"to{k}"] = np.full_like(t, synth.VDD if (code >> k) & 1 else 0.0)
    return run


def test_offset_before_trim_is_read_in_unity_feedback():
    r = wilrot.Run(trim_start(gain_run()), synth.VDD, synth.VDDH)
    assert r.held(3) == pytest.approx(2e-3, abs=1e-9)


def test_offset_before_trim_refuses_an_open_loop():
    r = wilrot.Run(trim_start(gain_run(), open_loop=True), synth.VDD, synth.VDDH)
    with pytest.raises(wilrot.MeasureError, match="not closed through RST"):
        r.held(3)


def test_offset_before_trim_refuses_another_code():
    r = wilrot.Run(trim_start(gain_run(), code=24), synth.VDD, synth.VDDH)
    with pytest.raises(wilrot.MeasureError, match="is 24, not 16"):
        r.held(3)


def trimmed_run(held16=2e-3, held_final=0.3e-3, final=20, drift=0.0):
    """Cycle 1: the trim's first cycle at code 16; cycles 9..16 RUN at Vx = 0 at the final code, 17..24 at Vx.
    In phi1 OUT = VG (unity feedback through RST) at VREF + held16 or VREF + held_final; `drift` moves
    OUT and VG together over cycle 1's last microsecond before the reading."""
    run = synth.make(25, lambda n: VX if n >= 17 else 0.0, GAINS, OFFSETS, done_at=synth.T0 + 9 * synth.T + 2e-9)
    t = run["time"]
    for n in [1] + list(range(9, 17)):
        start = synth.T0 + n * synth.T
        phase1 = (t >= start + 100e-9) & (t < start + synth.T / 2)
        level = synth.VREF + (held16 if n == 1 else held_final)
        if n == 1 and drift:
            reading = start + synth.T / 2 - 100e-9
            level = level + drift * np.clip((t - (reading - 1e-6)) / 1e-6, 0, 1)
        run["out"] = np.where(phase1, level, run["out"])
        run["vg"] = np.where(phase1, level, run["vg"])
    rerun = t >= synth.T0 + 8 * synth.T
    for k in range(5):
        run[f"to{k}"] = np.where(rerun, synth.VDD if (final >> k) & 1 else 0.0, synth.VDD if (16 >> k) & 1 else 0.0)
    return run


def test_offset_before_trim_carries_what_the_offset_after_does():
    # E-3: before = after + (held at 16 - held at the final code), at OUT; 1 + 2 - 0.3 = 2.7 mV
    r = wilrot.Run(trimmed_run(), synth.VDD, synth.VDDH)
    after = float(np.mean(list(r.window(9, 16).values())))
    assert after == pytest.approx(1e-3, abs=1e-9)
    before, held16, held_final = r.offset_before(1, (9, 16), after)
    assert held16 == pytest.approx(2e-3, abs=1e-9) and held_final == pytest.approx(0.3e-3, abs=1e-9)
    assert before == pytest.approx(2.7e-3, abs=1e-9)


def test_offset_before_trim_from_the_command_line(tmp_path, capsys):
    synth.write_raw(tmp_path / "trimmed.raw", trimmed_run(held16=-1e-3, held_final=0.5e-3))
    code = wilrot.main(["gain", str(tmp_path / "trimmed.raw"), "--vdd", "1.8", "--vddh", "5", "--vx", "4.088e-3",
                        "--before", "1", "--zero", "9:16", "--signal", "17:24", "--release", "0"])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert code == 0
    assert float(printed["offset_before_mv"]) == pytest.approx(abs(1e-3 - 1e-3 - 0.5e-3) / 7 * 1e3, rel=1e-6)
    assert float(printed["offset_after_mv"]) == pytest.approx(1e-3 / 7 * 1e3, rel=1e-6)


def test_offset_before_trim_refuses_a_moving_out():
    # OUT and VG together 50 uV higher over the microsecond before the reading: closed, not settled
    r = wilrot.Run(trimmed_run(drift=50e-6), synth.VDD, synth.VDDH)
    with pytest.raises(wilrot.MeasureError, match="has not settled"):
        r.held(1)


def test_offset_before_trim_accepts_a_small_drift():
    r = wilrot.Run(trimmed_run(drift=5e-6), synth.VDD, synth.VDDH)
    assert r.held(1) == pytest.approx(2e-3 + 5e-6, abs=1e-9)


def test_a_moving_out_leaves_out_the_offset_before_trim_alone(tmp_path, capsys):
    # the refused reading gives no offset before trim and says why; every other figure is printed
    synth.write_raw(tmp_path / "moving.raw", trimmed_run(drift=50e-6))
    code = wilrot.main(["gain", str(tmp_path / "moving.raw"), "--vdd", "1.8", "--vddh", "5", "--vx", "4.088e-3",
                        "--before", "1", "--zero", "9:16", "--signal", "17:24", "--release", "0"])
    captured = capsys.readouterr()
    printed = dict(line.split(" = ") for line in captured.out.splitlines())
    assert code == 0
    assert "offset_before_mv" not in printed and "held16_out_mv" not in printed
    assert "offset_before_mv not read" in captured.err and "has not settled" in captured.err
    assert float(printed["offset_after_mv"]) == pytest.approx(1e-3 / 7 * 1e3, rel=1e-6)
    assert "gain_avg" in printed and "short_pulses" in printed


def test_final_code_reading_refuses_another_code():
    # the final code is read at the end of the run; a RUN cycle at another code is refused
    run = trimmed_run()
    t = run["time"]
    run["to0"] = np.where(t < synth.T0 + 12 * synth.T, 0.0, synth.VDD)  # code 20 -> 21 within the zero window
    r = wilrot.Run(run, synth.VDD, synth.VDDH)
    with pytest.raises(wilrot.MeasureError, match="is 20, not 21"):
        r.offset_before(1, (9, 16), 1e-3)


def flat_vg(run):
    """The synthetic run with VG at VREF throughout (no break bumps)."""
    run["vg"] = np.full_like(run["time"], synth.VREF)
    return run


def dip(run, name, t0, t1, depth):
    t = run["time"]
    run[name] = np.where((t >= t0) & (t < t1), run[name] + depth, run[name])
    return run


def test_vg_excursion_outside_the_break_is_read():
    # D-2: -0.4 V inside cycle 5's break (before its gates close at +100 ns) is not read; -0.2 V for 4 ns
    # just after cycle 6's SN gates close at phi2 is
    run = flat_vg(gain_run())
    r5, r6 = synth.T0 + 5 * synth.T, synth.T0 + 6 * synth.T
    dip(run, "vg", r5 + 40e-9, r5 + 60e-9, -0.4)
    dip(run, "vg", r6 + synth.T / 2 + 202e-9, r6 + synth.T / 2 + 206e-9, -0.2)
    r = wilrot.Run(run, synth.VDD, synth.VDDH)
    worst, signed, when = r.vg_excursion(range(0, 16))
    assert worst == pytest.approx(0.2, rel=1e-9) and signed == pytest.approx(-0.2, rel=1e-9)
    assert r6 + synth.T / 2 + 200e-9 < when < r6 + synth.T / 2 + 206e-9


def test_vg_excursion_after_the_gates_close_is_read():
    # the same 0.4 V once cycle 5's SP and SO gates have closed (+150 ns): read
    run = flat_vg(gain_run())
    r5 = synth.T0 + 5 * synth.T
    dip(run, "vg", r5 + 150e-9, r5 + 170e-9, +0.4)
    r = wilrot.Run(run, synth.VDD, synth.VDDH)
    assert r.vg_excursion(range(0, 16))[:2] == pytest.approx((0.4, 0.4), rel=1e-9)


def test_vg_excursion_reads_a_single_solver_point():
    # one point of 0.3 V in phi2 (2 ns apart from its neighbours): every point the solver wrote is read
    run = flat_vg(gain_run())
    k = int(np.searchsorted(run["time"], synth.T0 + 4 * synth.T + 7.3e-6))
    run["vg"][k] = synth.VREF - 0.3
    r = wilrot.Run(run, synth.VDD, synth.VDDH)
    assert r.vg_excursion(range(0, 16))[0] == pytest.approx(0.3, rel=1e-9)


def test_vg_excursion_break_ends_at_the_last_closing():
    # unit 5's OUT gate closes at +400 ns in cycle 5: a dip at +300 ns is in the break, one at +450 ns is not
    run = flat_vg(gain_run())
    r5 = synth.T0 + 5 * synth.T
    t = run["time"]
    run["so5"] = np.where((t >= r5) & (t < r5 + 400e-9), 0.0, run["so5"])
    dip(run, "vg", r5 + 300e-9, r5 + 320e-9, -0.5)
    r = wilrot.Run(run, synth.VDD, synth.VDDH)
    assert r.vg_excursion(range(0, 16))[0] == pytest.approx(0.0, abs=1e-12)
    dip(run, "vg", r5 + 450e-9, r5 + 470e-9, -0.25)
    r = wilrot.Run(run, synth.VDD, synth.VDDH)
    assert r.vg_excursion(range(0, 16))[0] == pytest.approx(0.25, rel=1e-9)


def test_vg_excursion_reads_only_the_cycles_given():
    run = flat_vg(gain_run())
    dip(run, "vg", synth.T0 + 16 * synth.T + 3e-6, synth.T0 + 16 * synth.T + 3.1e-6, -0.4)  # cycle 16
    r = wilrot.Run(run, synth.VDD, synth.VDDH)
    assert r.vg_excursion(range(0, 16))[0] == pytest.approx(0.0, abs=1e-12)


def test_vg_excursion_refuses_a_cycle_with_no_closing():
    # unit 3's OUT gate never closes: cycle 3's break has no end to place
    run = flat_vg(gain_run())
    run["so3"] = np.zeros_like(run["so3"])
    r = wilrot.Run(run, synth.VDD, synth.VDDH)
    with pytest.raises(wilrot.MeasureError, match="cycle 3: no SO gate closes"):
        r.vg_excursion(range(0, 16))


def charge_run():
    """Reset and trim in cycles 0..4, DONE at cycle 5's rise (the first RUN cycle), 1 uA for 100 ns into
    the pin in every cycle (0.1 pC)."""
    return synth.make(17, lambda n: 0.0, GAINS, OFFSETS, done_at=synth.T0 + 5 * synth.T + 2e-9)


def test_vref_charge_reset_finds_the_pulse():
    # -2 pC in cycle 3 (-10 uA for 200 ns) on top of its 0.1 pC: 1.9 pC; 3 pC in cycle 7, after the
    # first RUN cycle (5), is not read
    run = charge_run()
    r3, r7 = synth.T0 + 3 * synth.T, synth.T0 + 7 * synth.T
    dip(run, "i_vref", r3 + 4e-6, r3 + 4.2e-6, -10e-6)
    dip(run, "i_vref", r7 + 4e-6, r7 + 4.3e-6, 10e-6)
    r = wilrot.Run(run, synth.VDD, synth.VDDH)
    assert r.first_run()[0] == 5
    charge, cycle = r.vref_charge_reset()
    assert charge == pytest.approx(1.9e-12, rel=1e-3) and cycle == 3


def test_vref_charge_reset_counts_the_span_before_the_first_rise_and_the_entry():
    run = charge_run()
    dip(run, "i_vref", 0.2e-6, 0.7e-6, 6e-6)  # 3 pC before the first CLK rise
    r = wilrot.Run(run, synth.VDD, synth.VDDH)
    assert r.vref_charge_reset() == (pytest.approx(3e-12, rel=1e-3), -1)
    r5 = synth.T0 + 5 * synth.T
    dip(run, "i_vref", r5 + 3e-6, r5 + 3.5e-6, -10e-6)  # -5 pC in the first RUN cycle: -4.9 pC
    r = wilrot.Run(run, synth.VDD, synth.VDDH)
    assert r.vref_charge_reset() == (pytest.approx(4.9e-12, rel=1e-3), 5)


@pytest.mark.parametrize("extra", [0.8e-12, -2.4e-12])
def test_vref_charge_run_per_cycle(extra):
    # 0.1 pC a cycle in the zero window; the signal window's extra charge in cycle 10 gives
    # (0.8 + extra) / 8: +200 fC or -200 fC, larger than the zero window's 100 fC either way
    run = gain_run()
    r10 = synth.T0 + 10 * synth.T
    dip(run, "i_vref", r10 + 6e-6, r10 + 6.4e-6, extra / 0.4e-6)
    r = wilrot.Run(run, synth.VDD, synth.VDDH)
    worst, q_zero, q_signal = r.vref_charge_run((0, 7), (8, 15))
    assert q_zero == pytest.approx(100e-15, rel=1e-3)
    assert q_signal == pytest.approx((0.8e-12 + extra) / 8, rel=1e-3)
    assert worst == pytest.approx(200e-15, rel=1e-3)


def settling_run(drift):
    """trimmed_run's layout (DONE at cycle 9's rise, zero window 9..16) with the zero readings
    1 mV + drift[k] in cycle 9 + k."""
    offsets = [0.0] * 8
    for k, d in enumerate(drift):
        offsets[(9 + k) % 8] = 1e-3 + d
    return synth.make(25, lambda n: VX if n >= 17 else 0.0, GAINS, offsets, done_at=synth.T0 + 9 * synth.T + 2e-9)


def test_done_settling_of_a_ramp():
    # within 10 uV of the last reading from cycle 12 on: sampled at cycle 13's rise, 40 us after DONE
    r = wilrot.Run(settling_run([40e-6, 20e-6, 12e-6, 8e-6, 5e-6, 3e-6, 1e-6, 0.0]), synth.VDD, synth.VDDH)
    assert r.done_settling((9, 16)) == pytest.approx(40e-6, abs=5e-9)


def test_done_settling_waits_for_the_readings_to_stay():
    # in the band at cycle 12, out again at cycle 13: settled from cycle 14 on, sampled 60 us after DONE
    r = wilrot.Run(settling_run([40e-6, 20e-6, 12e-6, 8e-6, 15e-6, 3e-6, 1e-6, 0.0]), synth.VDD, synth.VDDH)
    assert r.done_settling((9, 16)) == pytest.approx(60e-6, abs=5e-9)


def test_done_settling_that_never_settles_is_absent(tmp_path, capsys):
    # only the last reading is within 10 uV of itself: refused, and the gain post leaves the figure out
    drift = [40e-6, 35e-6, 30e-6, 25e-6, 20e-6, 15e-6, 11e-6, 0.0]
    r = wilrot.Run(settling_run(drift), synth.VDD, synth.VDDH)
    with pytest.raises(wilrot.MeasureError, match="do not stay within 10 uV"):
        r.done_settling((9, 16))
    synth.write_raw(tmp_path / "drifting.raw", settling_run(drift))
    code = wilrot.main(["gain", str(tmp_path / "drifting.raw"), "--vdd", "1.8", "--vddh", "5", "--vx", "4.088e-3",
                        "--before", "1", "--zero", "9:16", "--signal", "17:24", "--release", "0"])
    captured = capsys.readouterr()
    printed = dict(line.split(" = ") for line in captured.out.splitlines())
    assert code == 0 and "done_settling_us" not in printed
    assert "done_settling_us not read" in captured.err
    assert "vg_excursion_mv" in printed and "vref_charge_run_fc" in printed


def test_new_figures_from_the_command_line(tmp_path, capsys):
    synth.write_raw(tmp_path / "trimmed.raw", trimmed_run())
    code = wilrot.main(["gain", str(tmp_path / "trimmed.raw"), "--vdd", "1.8", "--vddh", "5", "--vx", "4.088e-3",
                        "--before", "1", "--zero", "9:16", "--signal", "17:24", "--release", "0"])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert code == 0
    assert float(printed["vg_excursion_mv"]) == pytest.approx(abs(synth.BUMP_VG) * 1e3, rel=1e-9)  # after +100 ns
    assert float(printed["vref_charge_reset_pc"]) == pytest.approx(0.1, rel=1e-3)
    # one cycle's pulse spans a point more (edges between points 2 ns apart): 100.25 fC
    assert float(printed["vref_charge_run_fc"]) == pytest.approx(100, rel=5e-3)
    assert float(printed["done_settling_us"]) == pytest.approx(10, abs=0.01)  # the first reading is settled


@pytest.mark.parametrize("vector", ["i_vref", "vg", "done"])
def test_missing_vector_fails_plainly(tmp_path, capsys, vector):
    run = trimmed_run()
    del run[vector]
    synth.write_raw(tmp_path / "lacking.raw", run)
    code = wilrot.main(["gain", str(tmp_path / "lacking.raw"), "--vdd", "1.8", "--vddh", "5", "--vx", "4.088e-3",
                        "--before", "1", "--zero", "9:16", "--signal", "17:24", "--release", "0"])
    captured = capsys.readouterr()
    assert code == 1 and captured.out == ""
    assert f"the raw file lacks the vectors {vector}" in captured.err
