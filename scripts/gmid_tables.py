"""gm/ID tables of the SKY130 devices."""
import argparse
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

W_UM = 10.0
DEVICES = {
    # model: (polarity, L list in um, VDS list in V, VGS sweep stop in V)
    "sky130_fd_pr__nfet_01v8": ("n", [0.15, 0.35, 0.5, 1.0, 2.0, 4.0], [0.3, 0.9], 1.8),
    "sky130_fd_pr__pfet_01v8_lvt": ("p", [0.35, 0.5, 1.0, 2.0, 4.0], [0.3, 0.9], 1.8),
    # pfet_01v8 beside the four of the plan: the comparator's input pair and the logic use it
    "sky130_fd_pr__pfet_01v8": ("p", [0.15, 0.35, 0.5, 1.0, 2.0, 4.0], [0.3, 0.9], 1.8),
    "sky130_fd_pr__nfet_g5v0d10v5": ("n", [0.5, 1.0, 2.0, 4.0], [0.3, 2.5], 3.3),
    "sky130_fd_pr__pfet_g5v0d10v5": ("p", [0.5, 1.0, 2.0, 4.0], [0.3, 2.5], 3.3),
}
# pfet_01v8_lvt has no 0.15 um bin (its least L is 0.35 um).
VGS_STEP = 0.01
PARAMS = ["id", "gm", "gds", "cgg"]


def deck_text(model, pol, lengths, vdss, vstop, corner_lib, wrfile):
    sign = -1.0 if pol == "p" else 1.0
    ad = 0.29 * W_UM
    pd = 2 * (W_UM + 0.29)
    lines = [f"gm/ID sweep of {model}", f".lib {corner_lib} tt", f"vg g 0 0"]
    saves = []
    idx = 0
    cols = []
    for l_um in lengths:
        for vds in vdss:
            idx += 1
            dn = f"d{idx}"
            lines.append(f"vd{idx} {dn} 0 {sign * vds:g}")
            lines.append(
                f"xm{idx} {dn} g 0 0 {model} w={W_UM:g} l={l_um:g} "
                f"ad={ad:g} as={ad:g} pd={pd:g} ps={pd:g}")
            inst = f"@m.xm{idx}.m{model}"
            for p in PARAMS:
                saves.append(f"{inst}[{p}]")
            cols.append((l_um, vds, idx))
    lines.append(".save " + " ".join(saves))
    lo, hi = (0.0, vstop) if pol == "n" else (-vstop, 0.0)
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        f"dc vg {lo:g} {hi:g} {VGS_STEP:g}",
        f"wrdata {wrfile} " + " ".join(saves),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", cols


def run_device(model, spec, outdir, corner_lib):
    pol, lengths, vdss, vstop = spec
    deck_path = os.path.join(outdir, f"{model}.sp")
    data_path = os.path.join(outdir, f"{model}.dat")
    log_path = os.path.join(outdir, f"{model}.log")
    text, cols = deck_text(model, pol, lengths, vdss, vstop, corner_lib,
                           os.path.basename(data_path))
    with open(deck_path, "w") as f:
        f.write(text)
    if os.path.exists(data_path):
        os.remove(data_path)
    with open(log_path, "w") as log:
        rc = subprocess.call(["ngspice", "-b", os.path.basename(deck_path)], cwd=outdir,
                             stdout=log, stderr=subprocess.STDOUT)
    if rc != 0 or not os.path.exists(data_path):
        raise RuntimeError(f"ngspice failed for {model} (rc {rc}); see {log_path}")
    with open(data_path) as f:
        header = f.readline().split()
    data = np.loadtxt(data_path, skiprows=1)
    if data.ndim != 2 or data.shape[0] < 10:
        raise RuntimeError(f"{model}: too few sweep points in {data_path}")
    col = {name: i for i, name in enumerate(header)}
    vg = data[:, 0]
    rows = []
    for l_um, vds, idx in cols:
        inst = f"@m.xm{idx}.m{model}"
        try:
            get = {p: np.abs(data[:, col[f"{inst}[{p}]"]]) for p in PARAMS}
        except KeyError as e:
            raise RuntimeError(f"{model}: vector {e} missing from {data_path}")
        for k in range(len(vg)):
            i_d, gm, gds, cgg = (get[p][k] for p in PARAMS)
            vgs = abs(vg[k])
            if i_d <= 0 or gds <= 0 or vgs < 1e-9:
                continue
            rows.append((model, l_um, vds, vgs, i_d / W_UM, gm / i_d, gm / gds, cgg / W_UM))
    if not rows:
        raise RuntimeError(f"{model}: no valid points")
    rows.sort(key=lambda r: (r[1], r[2], r[3]))
    csv_path = os.path.join(outdir, f"{model}.csv")
    with open(csv_path, "w") as f:
        f.write("model,l_um,vds,vgs,id_a_per_um,gm_id,gm_gds,cgg_f_per_um\n")
        for r in rows:
            f.write(f"{r[0]},{r[1]:g},{r[2]:g},{r[3]:.4f},{r[4]:.6e},{r[5]:.5g},"
                    f"{r[6]:.5g},{r[7]:.6e}\n")
    return csv_path, len(rows)


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--out", default="build/tables")
    ap.add_argument("--jobs", type=int, default=2)
    args = ap.parse_args()
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    corner_lib = os.path.join(pdk, "sky130A/libs.tech/combined/sky130.lib.spice")
    if not os.path.exists(corner_lib):
        sys.exit(f"gmid_tables: no model library at {corner_lib}")
    os.makedirs(args.out, exist_ok=True)
    outdir = os.path.abspath(args.out)
    failed = False
    with ThreadPoolExecutor(max_workers=max(1, min(args.jobs, 2))) as ex:
        futs = {m: ex.submit(run_device, m, s, outdir, corner_lib) for m, s in DEVICES.items()}
        for m, fu in futs.items():
            try:
                path, n = fu.result()
                print(f"gmid_tables: {path} ({n} rows)")
            except Exception as e:  # a device that fails fails the whole run
                print(f"gmid_tables: ERROR {e}", file=sys.stderr)
                failed = True
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
