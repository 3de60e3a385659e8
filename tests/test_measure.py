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
