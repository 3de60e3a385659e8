"""Device sizes from the gm/ID tables."""
import argparse
import csv
import glob
import math
import os
import sys

import numpy as np

HEADER = ["block", "device", "model", "l_um", "gm_id", "id_ua", "w_um", "reason"]
VDS_TARGET = 0.3


class SizeError(Exception):
    pass


def load_table(path):
    curves = {}
    with open(path) as f:
        rd = csv.DictReader(f)
        need = {"model", "l_um", "vds", "vgs", "id_a_per_um", "gm_id"}
        if not rd.fieldnames or not need <= set(rd.fieldnames):
            raise SizeError(f"{path}: columns {sorted(need)} expected")
        for r in rd:
            key = (float(r["l_um"]), float(r["vds"]))
            curves.setdefault(key, []).append(
                (float(r["vgs"]), float(r["id_a_per_um"]), float(r["gm_id"])))
    if not curves:
        raise SizeError(f"{path}: empty table")
    return curves


def density_on_curve(points, gm_id):
    """id_a_per_um at gm_id on one VGS curve, on the side above the gm/ID peak (moderate to strong
    inversion, where gm/ID falls monotonically with VGS)."""
    pts = sorted(points)
    g = np.array([p[2] for p in pts])
    i = np.array([p[1] for p in pts])
    k = int(np.argmax(g))
    g, i = g[k:], i[k:]
    # keep a strictly falling gm/ID so that the inverse is a function
    keep = [0]
    for j in range(1, len(g)):
        if g[j] < g[keep[-1]]:
            keep.append(j)
    g, i = g[keep], i[keep]
    if not (g[-1] <= gm_id <= g[0]):
        raise SizeError(f"gm/ID {gm_id} outside the table's {g[-1]:.2f} .. {g[0]:.2f}")
    # np.interp wants rising x: interpolate log(id) against gm/ID
    return float(math.exp(np.interp(gm_id, g[::-1], np.log(i[::-1]))))


def lookup(curves, l_um, gm_id):
    vds_all = sorted({k[1] for k in curves})
    vds = min(vds_all, key=lambda v: abs(v - VDS_TARGET))
    ls = sorted({k[0] for k in curves if k[1] == vds})
    if not (ls[0] - 1e-9 <= l_um <= ls[-1] + 1e-9):
        raise SizeError(f"L {l_um} um outside the table's {ls[0]} .. {ls[-1]} um")
    for lt in ls:
        if abs(lt - l_um) < 1e-9:
            return density_on_curve(curves[(lt, vds)], gm_id), vds
    lo = max(x for x in ls if x < l_um)
    hi = min(x for x in ls if x > l_um)
    d_lo = density_on_curve(curves[(lo, vds)], gm_id)
    d_hi = density_on_curve(curves[(hi, vds)], gm_id)
    # density goes roughly as 1/L: interpolate log density against log L
    t = (math.log(l_um) - math.log(lo)) / (math.log(hi) - math.log(lo))
    return math.exp((1 - t) * math.log(d_lo) + t * math.log(d_hi)), vds


def fmt(x, nd=3):
    if x is None:
        return ""
    return f"{x:.{nd}g}"


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--sizes", default="sizes")
    ap.add_argument("--tables", default="build/tables")
    ap.add_argument("--out", default="doc/sizes.md")
    args = ap.parse_args()
    files = sorted(glob.glob(os.path.join(args.sizes, "*.csv")))
    if not files:
        sys.exit(f"sizes: no {args.sizes}/*.csv")
    tables = {}
    blocks = {}
    errors = []
    for path in files:
        with open(path, newline="") as f:
            rd = csv.reader(f)
            head = next(rd, None)
            if head is None or [h.strip() for h in head] != HEADER:
                errors.append(f"{path}: header must be {','.join(HEADER)}")
                continue
            for n, row in enumerate(rd, start=2):
                if not row or not "".join(row).strip():
                    continue
                if len(row) != len(HEADER):
                    errors.append(f"{path}:{n}: {len(row)} fields, {len(HEADER)} expected "
                                  "(quote a reason that holds a comma)")
                    continue
                r = dict(zip(HEADER, (c.strip() for c in row)))
                out = {"device": r["device"], "model": r["model"], "l_um": r["l_um"],
                       "gm_id": r["gm_id"], "id_ua": r["id_ua"], "w_um": r["w_um"],
                       "w_table": "", "reason": r["reason"]}
                if r["gm_id"]:
                    try:
                        model = r["model"]
                        if model not in tables:
                            tpath = os.path.join(args.tables, f"{model}.csv")
                            if not os.path.exists(tpath):
                                raise SizeError(f"no table {tpath} (run make tables)")
                            tables[model] = load_table(tpath)
                        dens, vds = lookup(tables[model], float(r["l_um"]), float(r["gm_id"]))
                        w_tab = float(r["id_ua"]) * 1e-6 / dens
                        out["w_table"] = fmt(w_tab)
                    except (SizeError, ValueError) as e:
                        errors.append(f"{path}:{n} {r['device']}: {e}")
                        continue
                blocks.setdefault(r["block"], []).append(out)
    if errors:
        for e in errors:
            print(f"sizes: ERROR {e}", file=sys.stderr)
        sys.exit(1)
    lines = [
        "<!-- Generated by scripts/sizes.py from sizes/*.csv and build/tables; do not edit. -->",
        "# Device sizes",
        "",
        "Generated by scripts/sizes.py from sizes/*.csv and the gm/ID tables in build/tables "
        "(tt, 27 C, W = 10 um sweeps; current density read at the VDS nearest 0.3 V). "
        "Do not edit: change sizes/*.csv and run `make sizes`.",
        "",
        "W chosen is the designer's width; W from table is the width that the table gives for the "
        "target gm/ID and current. Rows without a gm/ID target (switches, resistors, capacitors) "
        "are copied with their reason.",
        "",
    ]
    for block in sorted(blocks):
        lines += [f"## {block}", "",
                  "| device | model | L um | gm/ID target | I uA | W chosen um | W from table um | reason |",
                  "|---|---|---|---|---|---|---|---|"]
        for o in blocks[block]:
            model = o["model"].replace("sky130_fd_pr__", "")
            lines.append(f"| {o['device']} | {model} | {o['l_um']} | {o['gm_id']} | {o['id_ua']} | "
                         f"{o['w_um']} | {o['w_table']} | {o['reason'].replace('|', '/')} |")
        lines.append("")
    os.makedirs(os.path.dirname(args.out) or ".", exist_ok=True)
    with open(args.out, "w") as f:
        f.write("\n".join(lines))
    print(f"sizes: wrote {args.out} ({sum(len(v) for v in blocks.values())} rows, "
          f"{len(blocks)} blocks)")


if __name__ == "__main__":
    main()
