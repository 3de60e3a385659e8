"""Wilrot model records."""

import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import model  # noqa: E402
from measure import wilrot  # noqa: E402

K_B = 1.380649e-23
VCM = model.VCM
LEVELS_MV = np.round(np.arange(2.5, 25.0 + 1e-9, 0.25), 4)
TRIM_OFFSETS = 1000
TRIM_BLOCK = 16           # reset cycle, release, 9 rises to DONE, RUN cycles to spare
NOISE_SAMPLES = 4000      # 40 ms at 100 kHz
NOISE_SEED = 7
F_LOW = 25.0              # 1 / 40 ms


def nonlinearity(folder, params):
    """Offset-corrected averaged gain at each level, both signs: {vx: gain}, and the spreads in %."""
    levels = [-x * 1e-3 for x in LEVELS_MV[::-1]] + [x * 1e-3 for x in LEVELS_MV]
    sched = [(model.ZERO[1] + 1, VCM, VCM, 0.0, 1, 1, 16)]
    sched += [(8, VCM + vx / 2, VCM - vx / 2, 0.0, 1, 1, 16) for vx in levels] + [(1, VCM, VCM, 0.0, 1, 1, 16)]
    s = model.run_model(folder, params, sched, "nonlinearity")
    zero = model.rotation(s, *model.ZERO)
    gains = {}
    for i, vx in enumerate(levels):
        first = model.ZERO[1] + 1 + 8 * i
        gains[vx] = wilrot.averaged_gain(zero, model.rotation(s, first, first + 7), vx)
    pos = [g for vx, g in gains.items() if vx > 0]
    neg = [g for vx, g in gains.items() if vx < 0]
    spreads = {"nl_pct": wilrot.spread_pct(pos), "nl_neg_pct": wilrot.spread_pct(neg),
               "nl_both_pct": wilrot.spread_pct(gains.values())}
    return gains, spreads


def trim_residual(folder, params):
    """The code the search ends on and the offset left, for offsets across the trim's range."""
    step, mid = params["STEP"], params["VOS_DEFAULT"]
    offsets = np.linspace(-15.5 * step, 15.5 * step, TRIM_OFFSETS)
    sched = []
    for total in offsets:
        sched += [(1, VCM, VCM, total - mid, 0, 0, 16), (TRIM_BLOCK - 1, VCM, VCM, total - mid, 1, 0, 16)]
    s = model.run_model(folder, params, sched, "trim")
    rows = []
    for b, total in enumerate(offsets):
        last = TRIM_BLOCK * b + TRIM_BLOCK - 1
        if last not in s or not s[last][5]:
            raise model.BenchError(f"offset {total * 1e3:.4f} mV: no DONE by cycle {last}")
        code = s[last][4]
        rows.append((total, code, total - (code - 15.5) * step))
    return rows


def integrate(f, density, pole):
    """Integral of a V^2/Hz density through a single pole at POLE Hz, from F_LOW up."""
    keep = f >= F_LOW
    y = density[keep] / (1 + (f[keep] / pole) ** 2)
    return float(np.trapezoid(y, f[keep]))


def read_density(path):
    try:
        data = np.loadtxt(path)
    except (OSError, ValueError) as error:
        raise model.BenchError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[0] < 20 or data.shape[1] < 2:
        raise model.BenchError(f"{path}: not a noise spectrum")
    f, v = data[:, 0], data[:, 1]
    if np.any(np.diff(f) <= 0) or not np.all(np.isfinite(v)) or np.any(v <= 0):
        raise model.BenchError(f"{path}: frequencies not rising or densities not positive")
    return f, v ** 2


def noise_sigmas(params, f, s_n, temp):
    """rms a sample on VG0 (frozen at RST opening) and on OUT (phi2), V."""
    c = [params[f"C{j}"] for j in model.UNITS]
    s = sum(c) * 7 / 8
    cf = sum(c) / 8 + params["COV"]
    beta = cf / (sum(c) + params["COV"] + params["CP"])
    gbw = params["GBW"]
    ktc = K_B * (temp + 273.15) / (s + params["CP"])
    sig_vg = math.sqrt(ktc + integrate(f, s_n, gbw))
    sig_out = math.sqrt(integrate(f, s_n, beta * gbw)) / beta
    return sig_vg, sig_out, ktc, (s + params["CP"]) / s


def noise_record(folder, params, sig_vg, sig_out, gain):
    p = {**params, "SIG_VG": sig_vg, "SIG_OUT": sig_out, "SEED": NOISE_SEED}
    first = model.ZERO[0]
    sched = [(first + NOISE_SAMPLES + 1, VCM, VCM, 0.0, 1, 1, 16)]
    s = model.run_model(folder, p, sched, "noise")
    missing = [n for n in range(first, first + NOISE_SAMPLES) if n not in s or not s[n][0]]
    if missing:
        raise model.BenchError(f"the noise record lacks {len(missing)} samples, from cycle {missing[0]}")
    out = np.array([s[n][2] for n in range(first, first + NOISE_SAMPLES)])
    return (out - out.mean()) / gain


def main():
    corner = model.Corner()
    here = corner.dir
    try:
        noise_run = corner.start("ota_noise", "model_noise.sp")
        corner.finish(noise_run, ["density_10khz"])
        bench_run = corner.start("noise_bench", "noise.sp")
        params, _ = model.block_params(corner)
        bench = corner.finish(bench_run, ["vn_40ms_uv", "vn_phi1_uv", "vn_phi2_uv"])
        f, s_n = read_density(here / "ota_noise" / "ota_noise.txt")
        gain = model.averaged_gain(model.run_model(here / "model", params, model.gain_schedule()))
        gains, spreads = nonlinearity(here / "model", params)
        trims = trim_residual(here / "model", params)
        sig_vg, sig_out, ktc, weight = noise_sigmas(params, f, s_n, corner.temp)
        vin = noise_record(here / "model", params, sig_vg, sig_out, gain)
    except (model.BenchError, wilrot.MeasureError) as error:
        raise SystemExit(f"model_records: {error}")
    step = params["STEP"]
    with open(here / "nonlinearity.csv", "w") as fh:
        fh.write("vx_mv,gain\n" + "".join(f"{vx * 1e3:.4f},{g:.10f}\n" for vx, g in sorted(gains.items())))
    with open(here / "trim_residual.csv", "w") as fh:
        fh.write("offset_mv,code,residual_mv\n" + "".join(f"{o * 1e3:.6f},{k},{r * 1e3:.6f}\n" for o, k, r in trims))
    with open(here / "noise_record.csv", "w") as fh:
        fh.write("sample,vin_uv\n" + "".join(f"{n},{v * 1e6:.4f}\n" for n, v in enumerate(vin)))
    residual = np.array([r for _, _, r in trims])
    inside = np.array([abs(o) <= 15.5 * step for o, _, _ in trims])
    records = {
        "corner": corner.env.get("SIGNOFF_CORNER", "?"),
        "gain_avg": gain,
        **spreads,
        "nl_levels": 2 * len(LEVELS_MV),
        "trim_offsets": len(trims),
        "trim_step_mv": step * 1e3,
        "trim_residual_min_mv": residual.min() * 1e3,
        "trim_residual_max_mv": residual.max() * 1e3,
        "trim_outside_one_step": int(np.count_nonzero(inside & ((residual < -1e-12) | (residual > step * (1 + 1e-9))))),
        "noise_samples": len(vin),
        "noise_ktc_uv": math.sqrt(ktc) * weight * 1e6,
        "noise_sig_vg_uv": sig_vg * 1e6,
        "noise_sig_out_uv": sig_out * 1e6,
        "noise_sample_uv": float(np.std(vin)) * 1e6,
        "noise_vn_40ms_uv": float(np.std(vin)) / math.sqrt(len(vin)) * 1e6,
        "noise_bench_vn_40ms_uv": bench["vn_40ms_uv"],
        "noise_bench_phi1_uv": bench["vn_phi1_uv"],
        "noise_bench_phi2_uv": bench["vn_phi2_uv"],
        "ota_density_10khz_nv": float(np.interp(1e4, f, np.sqrt(s_n))) * 1e9,
    }
    text = "".join(f"{k} = {v}\n" if isinstance(v, (int, str)) else f"{k} = {v:.6g}\n" for k, v in records.items())
    (here / "records.txt").write_text(text)
    for k, v in records.items():
        if not isinstance(v, str):
            print(f"{k} = {v:.10g}")


if __name__ == "__main__":
    main()
