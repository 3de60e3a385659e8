"""Wilrot datasheet generator."""

import argparse
import csv
import datetime
import fnmatch
import json
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

TABLE_HEAD = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEAD = ["row", "where", "value", "unit", "netlist"]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*({NUMBER})\s*$", re.M)
LOGS = ("run.log", "post.log", "command.log")
# benches the locked limits file names, whose figures come from no transistor run of their own
KIND_OF_BENCH = {"model": "model", "logic": "RTL in Icarus", "flow": "routed controller"}
MODEL_FILES = {
    "nonlinearity.csv": ["vx_mv", "gain"],
    "trim_residual.csv": ["offset_mv", "code", "residual_mv"],
    "noise_record.csv": ["sample", "vin_uv"],
}


class SheetError(Exception):
    """An input that is missing or garbled."""


def fmt(v):
    return f"{v:.5g}"


def si(text, unit):
    """A SPICE value (1k, 100n, 10u) with its unit: 1 kohm, 100 nF, 10 us."""
    m = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?\w*", text.strip().lower())
    if not m:
        return f"{text} {unit}"
    scale = {"f": -15, "p": -12, "n": -9, "u": -6, "m": -3, None: 0, "k": 3, "meg": 6, "g": 9}[m[2]]
    value = float(m[1]) * 10.0 ** scale
    if 0.1 <= abs(value) < 1:
        return f"{value:g} {unit}"
    for exp, prefix in ((9, "G"), (6, "M"), (3, "k"), (0, ""), (-3, "m"), (-6, "u"), (-9, "n"), (-12, "p"), (-15, "f")):
        if abs(value) >= 10.0 ** exp * 0.9999 or exp == -15:
            return f"{value / 10.0 ** exp:g} {prefix}{unit}"
    return f"{value:g} {unit}"


def need(path):
    if not Path(path).is_file():
        raise SheetError(f"{path} is missing")
    return Path(path).read_text(errors="replace")


def shown(path):
    """A path as the reader finds it: from build/ on, else relative to the project."""
    path = Path(path).resolve()
    parts = path.parts
    if "build" in parts:
        i = len(parts) - 1 - parts[::-1].index("build")
        return "/".join(parts[i:])
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return path.name


# ---- signoff's tables ----
def read_table(path):
    """Rows of spec/table.md as dicts keyed by its header."""
    lines = [ln.strip() for ln in need(path).splitlines() if ln.strip()]
    if len(lines) < 2:
        raise SheetError(f"{path}: no table")
    # a cell may hold an escaped pipe (an about text's |VG - VREF|): split on bare pipes only
    cells = [[c.strip().replace("\\|", "|") for c in re.split(r"(?<!\\)\|", ln.strip()[1:-1] if ln.strip().endswith("|") else ln.strip()[1:])]
             for ln in lines]
    if cells[0] != TABLE_HEAD:
        raise SheetError(f"{path}: header {cells[0]} is not {TABLE_HEAD}")
    if not all(set(c) <= {"-", ":"} for c in "".join(cells[1]).split()):
        raise SheetError(f"{path}: line 2 is not the header's rule")
    rows = []
    for n, (line, row) in enumerate(zip(lines[2:], cells[2:]), 3):
        if not line.startswith("|") or len(row) != len(TABLE_HEAD):
            raise SheetError(f"{path}: line {n} has {len(row)} cells, not {len(TABLE_HEAD)}")
        rows.append(dict(zip(TABLE_HEAD, row)))
    if not rows:
        raise SheetError(f"{path}: the table has no rows")
    return rows


def read_values(path):
    """spec/values.csv as {row: [(where, value, unit, netlist)]}."""
    text = need(path)
    reader = csv.reader(text.splitlines())
    head = next(reader, None)
    if head != VALUES_HEAD:
        raise SheetError(f"{path}: header {head} is not {VALUES_HEAD}")
    out = {}
    for n, rec in enumerate(reader, 2):
        if len(rec) != len(VALUES_HEAD):
            raise SheetError(f"{path}: line {n} has {len(rec)} fields")
        try:
            value = float(rec[2])
        except ValueError:
            raise SheetError(f"{path}: line {n}: value {rec[2]!r} is not a number") from None
        if not math.isfinite(value):
            raise SheetError(f"{path}: line {n}: value {rec[2]!r}")
        out.setdefault(rec[0], []).append((rec[1], value, rec[3], rec[4]))
    return out


def read_config(path, seen=()):
    """A signoff configuration with its includes merged (lists add up)."""
    path = Path(path)
    if path.resolve() in seen:
        raise SheetError(f"{path} includes itself")
    try:
        data = tomllib.loads(need(path))
    except tomllib.TOMLDecodeError as error:
        raise SheetError(f"{path}: {error}") from None
    merged = {"spec": [], "bench": [], "corner": [], "cell": [], "name": path.stem.split(".")[0]}
    inc = data.pop("include", [])
    for other in [inc] if isinstance(inc, str) else inc:
        sub = read_config(ROOT / other if not Path(other).is_absolute() else other, (*seen, path.resolve()))
        for key in ("spec", "bench", "corner", "cell"):
            merged[key] += sub[key]
    for key in ("spec", "bench", "corner", "cell"):
        merged[key] += data.get(key, [])
    merged["name"] = data.get("name", merged["name"])
    if not merged["spec"] or not merged["corner"]:
        raise SheetError(f"{path}: no [[spec]] rows or no [[corner]]")
    return merged


def read_pending(path, config_name):
    """{row: reason} of the signoff/pending lines NAME:spec:ROW."""
    out = {}
    if not Path(path).is_file():
        return out
    for line in Path(path).read_text().splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        parts = key.split(":")
        if len(parts) == 3 and parts[1] == "spec" and fnmatch.fnmatch(config_name, parts[0]):
            out[parts[2]] = reason.strip()
    return out


def figures(folder):
    """{name: [values]} printed as "name = number" in a run folder's logs."""
    out = {}
    for name in LOGS:
        log = Path(folder) / name
        if log.is_file():
            for m in FIGURE.finditer(log.read_text(errors="replace")):
                out.setdefault(m[1], []).append(float(m[2]))
    return out


def refusal(folder):
    """The error line of a run that gave no figure."""
    for name in LOGS:
        log = Path(folder) / name
        if log.is_file():
            for line in log.read_text(errors="replace").splitlines():
                if "error" in line.lower():
                    return line.strip()
    return "no figure printed"


# ---- rows ----
def worst(spec, values):
    """(value, where) of the least margin to the row's limits; the greatest with a max or no limit."""
    if not values:
        return None
    lo, hi = spec.get("min"), spec.get("max")
    if lo is not None and hi is not None:
        return min(values, key=lambda wv: min(wv[1] - lo, hi - wv[1]))
    if lo is not None:
        return min(values, key=lambda wv: wv[1])
    return max(values, key=lambda wv: wv[1])


def spread(values, typical):
    """(least, typical text, greatest) of (where, value) pairs; typical: plain runs at that corner."""
    if not values:
        return None, "", None
    vs = [v for _, v in values]
    typ = sorted(v for w, v in values if w.split()[0] == typical and "sample" not in w)
    typ_text = "" if not typ else fmt(typ[0]) if typ[0] == typ[-1] else f"{fmt(typ[0])} to {fmt(typ[-1])}"
    return min(vs), typ_text, max(vs)


def source(bench, run, config):
    """What a bench's figures come from: its run folders' cells.spice name what was extracted."""
    drawn = {c["name"] for c in config["cell"] if c.get("layout")}
    folder = Path(run) / "spec" / bench
    kind = KIND_OF_BENCH.get(bench)
    if not folder.is_dir():
        return f"{kind or 'nothing'}, not run"
    if kind:
        return kind
    listings = list(folder.glob("**/cells.spice"))
    if not listings:
        return "not run"
    extracted = set()
    for f in listings:
        extracted |= {m[1] for m in re.finditer(r"(?m)^\* (\S+), extracted by", f.read_text(errors="replace"))}
    if extracted & drawn:
        return "extracted " + ", ".join(sorted(extracted & drawn))
    return "schematic"


def status_word(text):
    word = text.split(" on the ")[0].strip() or "not in this run"
    return word + (" (stretch)" if "(stretch)" in text and "(stretch)" not in word else "")


def conditions(spec, config):
    corners = spec.get("corners") or [c["name"] for c in config["corner"]]
    text = ", ".join(corners)
    for key, vals in (spec.get("at") or {}).items():
        vals = vals if isinstance(vals, list) else [vals]
        text += f"; {key} " + ", ".join(f"{v:g}" for v in vals)
    if spec["figure"].split(".")[0] in ("logic", "flow"):
        return "one run, no process corner"
    if spec.get("samples"):
        text += f"; {spec['samples']} mismatch samples"
        if spec.get("statistic"):
            text += f", {spec['statistic']}"
    return text


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    return ", ".join(parts) or "no limit"


def rows(run, config, pending):
    """Every [[spec]] row with its figures from the run."""
    table = {r["Row"]: r for r in read_table(Path(run) / "spec" / "table.md")}
    values = read_values(Path(run) / "spec" / "values.csv")
    abouts = {s.get("about", s["name"]): s for s in config["spec"]}
    for about in table:
        if about not in abouts:
            raise SheetError(f"table.md row {about!r} is in no [[spec]] of the configuration: "
                             "another configuration's run?")
    for name in values:
        if name not in {s["name"] for s in config["spec"]}:
            raise SheetError(f"values.csv row {name!r} is in no [[spec]] of the configuration")
    report = {}
    rep = Path(run) / "report.json"
    if rep.is_file():
        try:
            spec_check = json.loads(rep.read_text())["checks"]["spec"]
            report = {i["name"]: i.get("text", "") for i in spec_check["items"]}
            # stretch rows stand in the notes
            for note in spec_check.get("notes", []):
                m = re.match(r"stretch row (\S+), (.*)", note)
                if m:
                    report.setdefault(m[1], m[2])
        except (ValueError, KeyError, TypeError) as error:
            raise SheetError(f"{rep}: garbled ({error})") from None
    typical = next((c["name"] for c in config["corner"] if c.get("process") == "tt"), config["corner"][0]["name"])
    out = []
    for spec in config["spec"]:
        about = spec.get("about", spec["name"])
        vals = [(w, v) for w, v, _, _ in values.get(spec["name"], [])]
        least, typ, greatest = spread(vals, typical)
        trow = table.get(about)
        status = status_word(trow["Status"]) if trow else "not in this run"
        if trow and trow["Worst"] and not vals:
            raise SheetError(f"table.md gives row {spec['name']} a figure that values.csv lacks: not one run")
        if spec["name"] in pending and not status.startswith("met"):
            status = "unmet, pending"
        elif spec["name"] in pending:
            status += "; still in signoff/pending"
        out.append({
            "name": spec["name"], "about": about, "limit": limit_text(spec), "unit": spec.get("unit", ""),
            "least": least, "typ": typ, "greatest": greatest, "worst": worst(spec, vals),
            "conditions": conditions(spec, config), "source": source(spec["figure"].split(".")[0], run, config),
            "status": status, "stretch": bool(spec.get("stretch")), "pending": pending.get(spec["name"]),
            "report": report.get(spec["name"], ""), "spec": spec,
        })
    return out


# ---- records for the plots ----
def corners(config):
    return [c["name"] for c in config["corner"]]


def cm_curves(run, config):
    """{corner: [(cm_v, gain)]} from the cm bench's figures gain_at_cm_<V>v."""
    out = {}
    for c in corners(config):
        folder = Path(run) / "spec" / "cm" / c
        if not folder.is_dir():
            continue
        pts = []
        for name, vals in figures(folder).items():
            m = re.fullmatch(r"gain_at_cm_(\d+(?:p\d+)?)v", name)
            if m:
                pts.append((float(m[1].replace("p", ".")), vals[-1]))
        if not pts:
            raise SheetError(f"{folder}: no gain_at_cm_ figure")
        out[c] = sorted(pts)
    return out


def linearity_curves(run, config):
    """{corner: [(vx_mv, gain)]} from the linearity bench's figures gain_at_<mV>mv."""
    out = {}
    for c in corners(config):
        folder = Path(run) / "spec" / "linearity" / c
        if not folder.is_dir():
            continue
        pts = []
        for name, vals in figures(folder).items():
            m = re.fullmatch(r"gain_at_(\d+(?:p\d+)?)mv", name)
            if m:
                pts.append((float(m[1].replace("p", ".")), vals[-1]))
        if not pts:
            raise SheetError(f"{folder}: no gain_at_ figure")
        out[c] = sorted(pts)
    return out


def trim_curves(run, config):
    """{corner: [offset at code 0..31, mV]} from vos0_mv and the 31 step_mv of the trim bench."""
    out = {}
    for c in corners(config):
        folder = Path(run) / "spec" / "trim" / c
        if not folder.is_dir():
            continue
        f = figures(folder)
        steps, v0, v31 = f.get("step_mv", []), f.get("vos0_mv"), f.get("vos31_mv")
        if len(steps) != 31 or not v0 or not v31:
            raise SheetError(f"{folder}: {len(steps)} step_mv figures and vos0_mv {v0}, vos31_mv {v31}; "
                             "31 steps and both ends expected")
        vos = [v0[-1]]
        for s in steps:
            vos.append(vos[-1] - s)
        if abs(vos[-1] - v31[-1]) > 0.01:
            raise SheetError(f"{folder}: the steps from code 0 end at {vos[-1]:.4f} mV, "
                             f"the log's code 31 at {v31[-1]:.4f} mV")
        out[c] = vos
    return out


def sample_offsets(run, bench="gain", expected=0):
    """[(sample, before_mv or None, after_mv or None, refusal or '')] of every mismatch sample."""
    found = {}
    for folder in (Path(run) / "spec" / bench).glob("*_sample_*"):
        m = re.fullmatch(r".+_sample_(\d+)", folder.name)
        if not m:
            continue
        f = figures(folder)
        before, after = f.get("offset_before_mv"), f.get("offset_after_mv")
        if before and after:
            found[int(m[1])] = (before[-1], after[-1], "")
        else:
            found[int(m[1])] = (None, None, refusal(folder))
    for n in range(1, expected + 1):
        found.setdefault(n, (None, None, "not run"))
    return [(n, *found[n]) for n in sorted(found)]


def bench_figure(run, bench, name, config):
    """{corner: value} of one figure of plain runs at each corner."""
    out = {}
    for c in corners(config):
        vals = figures(Path(run) / "spec" / bench / c).get(name)
        if vals:
            out[c] = vals
    return out


def rig(run, config):
    """VREF and input source impedance from the run's gain deck at the typical corner."""
    deck = Path(run) / "spec" / "gain" / corners(config)[0] / "run.sp"
    if not deck.is_file():
        return None
    text = deck.read_text(errors="replace")
    got = {}
    for key in ("vref", "rref", "cref", "rinp"):
        m = re.search(rf"(?im)^{key}\s+\S+\s+\S+\s+(\S+)", text)
        if m:
            got[key] = m[1]
    clk = re.search(r"(?im)^vclk\s+\S+\s+\S+\s+pulse\(([^)]*)\)", text)
    if clk:
        got["clk_period"] = clk[1].split()[-1]
        got["clk_edge"] = clk[1].split()[3]
    return got


# ---- model records ----
def read_records(path):
    """records.txt: {name: value text} of its "name = value" lines."""
    out = {}
    for n, line in enumerate(need(path).splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        name, eq, value = line.partition("=")
        if not eq or not name.strip():
            raise SheetError(f"{path}: line {n} is not 'name = value'")
        out[name.strip()] = value.strip()
    return out


def read_csv(path, head):
    """Columns of a model record with one header line, all numbers."""
    lines = need(path).splitlines()
    got = next(csv.reader(lines[:1]), None)
    if got != head:
        raise SheetError(f"{path}: header {got} is not {head}")
    cols = [[] for _ in head]
    for n, rec in enumerate(csv.reader(lines[1:]), 2):
        if len(rec) != len(head):
            raise SheetError(f"{path}: line {n} has {len(rec)} fields")
        try:
            for col, v in zip(cols, rec):
                col.append(float(v))
        except ValueError:
            raise SheetError(f"{path}: line {n}: {rec} is not all numbers") from None
    if not cols[0]:
        raise SheetError(f"{path}: no data")
    return cols


def model_records(folder):
    """{file: columns or records, or None when not run}."""
    folder = Path(folder)
    out = {name: read_csv(folder / name, head) if (folder / name).is_file() else None
           for name, head in MODEL_FILES.items()}
    out["records.txt"] = read_records(folder / "records.txt") if (folder / "records.txt").is_file() else None
    return out


# ---- plots ----
def plots(run, config, runname, model, model_name, outdir, model_dir="build/model"):
    """The small PNGs; returns {key: (file, caption)}."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    top = shown(run)
    outdir.mkdir(parents=True, exist_ok=True)
    # the folder is the generator's: no plot of an earlier run stays
    for old in outdir.glob("*.png"):
        old.unlink()
    made = {}

    def save(fig, ax, key, foot, caption):
        fig.text(0.01, 0.01, foot, fontsize=6, color="0.35")
        ax.grid(True, lw=0.3)
        fig.tight_layout(rect=(0, 0.04, 1, 1))
        path = outdir / f"{key}.png"
        fig.savefig(path, dpi=100, metadata={"Software": None})
        plt.close(fig)
        made[key] = (path, caption)

    cm = cm_curves(run, config)
    if cm:
        fig, ax = plt.subplots(figsize=(5, 3))
        for c, pts in cm.items():
            ax.plot([p[0] for p in pts], [p[1] for p in pts], "o-", ms=3, label=c)
        ax.set_xlabel("input common mode (V)")
        ax.set_ylabel("averaged gain (V/V)")
        ax.set_title("Gain against common mode, Vx = 4.088 mV", fontsize=9)
        ax.legend(fontsize=7)
        save(fig, ax, "cm_gain", f"run: {runname}; {top}/spec/cm/CORNER/command.log",
             f"Averaged gain against input common mode at each corner (cm bench, {source('cm', run, config)}), "
             f"{runname}: "
             f"{top}/spec/cm/CORNER/command.log.")

    lin = linearity_curves(run, config)
    nl = model["nonlinearity.csv"] if model else None
    if lin or nl:
        fig, ax = plt.subplots(figsize=(5, 3))
        for c, pts in lin.items():
            g = [p[1] for p in pts]
            mean = sum(g) / len(g)
            ax.plot([p[0] for p in pts], [(x / mean - 1) * 100 for x in g], "o-", ms=3, label=f"{c}, transistors")
        if nl:
            vx, g = nl
            mean = sum(g) / len(g)
            for sign, label in ((-1, "model, fine record"), (1, None)):
                side = [(v, (x / mean - 1) * 100) for v, x in zip(vx, g) if v * sign > 0]
                ax.plot([p[0] for p in side], [p[1] for p in side], "-", lw=0.8, color="0.3", label=label)
        ax.set_xlabel("Vx (mV)")
        ax.set_ylabel("gain / mean - 1 (%)")
        ax.set_title("Offset-corrected averaged gain against Vx", fontsize=9)
        ax.legend(fontsize=7)
        foot = f"run: {runname}; {top}/spec/linearity/CORNER" + (f"; model: {model_name}" if nl else "")
        save(fig, ax, "nonlinearity", foot,
             f"Offset-corrected averaged gain against Vx, relative to its mean over the levels, at each corner "
             f"(linearity bench, {source('linearity', run, config)}), {runname}: {top}/spec/linearity/CORNER/post.log"
             + (f"; the model's fine record {model_dir}/nonlinearity.csv, {model_name}." if nl else
                "; the model's fine record: not run."))

    trim = trim_curves(run, config)
    if trim:
        fig, ax = plt.subplots(figsize=(5, 3))
        for c, vos in trim.items():
            ax.plot(range(32), vos, "o-", ms=2.5, label=c)
        ax.axhline(0, color="0.5", lw=0.5)
        ax.set_xlabel("trim code T4..T0")
        ax.set_ylabel("OTA offset (mV)")
        ax.set_title("Trim transfer, unity-gain OTA", fontsize=9)
        ax.legend(fontsize=7)
        save(fig, ax, "trim", f"run: {runname}; {top}/spec/trim/CORNER/run.log",
             f"Offset of the unity-gain OTA at each trim code, at each corner "
             f"(trim bench, {source('trim', run, config)}), {runname}: "
             f"{top}/spec/trim/CORNER/run.log (code 0 and the 31 steps).")

    expected = max([s.get("samples", 0) for s in config["spec"] if s["figure"].startswith("gain.")] + [0])
    samples = sample_offsets(run, "gain", expected)
    if samples:
        fig, ax = plt.subplots(figsize=(5, 3))
        ok = [s for s in samples if s[1] is not None]
        ax.plot([s[0] for s in ok], [s[1] for s in ok], "o", ms=3, label="before trim")
        ax.plot([s[0] for s in ok], [s[2] for s in ok], "s", ms=3, label="after trim")
        limit = next((s.get("max") for s in config["spec"]
                      if s["figure"] == "gain.offset_after_mv" and s.get("samples")), None)
        if limit is not None:
            ax.axhline(limit, color="r", lw=0.7, ls="--", label=f"limit after trim, {limit:g} mV")
        bad = [s for s in samples if s[1] is None]
        for s in bad:
            ax.axvspan(s[0] - 0.4, s[0] + 0.4, color="0.8")
            ax.text(s[0], 0.5, "refused" if s[3] != "not run" else "not run", rotation=90, fontsize=7,
                    ha="center", va="center", transform=ax.get_xaxis_transform())
        ax.set_xlabel("mismatch sample")
        ax.set_ylabel("|input-referred offset| (mV)")
        where = sorted({p.name.split("_sample_")[0] for p in (Path(run) / "spec" / "gain").glob("*_sample_*")})
        ax.set_title(f"Offset before and after trim, {len(samples)} samples at {', '.join(where)}", fontsize=9)
        ax.legend(fontsize=7)
        save(fig, ax, "offset_samples", f"run: {runname}; {top}/spec/gain/*_sample_N/post.log",
             f"Input-referred offset before and after trim in each mismatch sample of the gain bench "
             f"({source('gain', run, config)}), "
             f"{runname}: {top}/spec/gain/CORNER_sample_N/post.log. "
             + ("Samples that gave no figure are grey bands, marked refused or not run." if bad
                else "Every sample gave its figures."))

    if model and model["trim_residual.csv"]:
        off, code, res = model["trim_residual.csv"]
        fig, ax = plt.subplots(figsize=(5, 3))
        ax.plot(off, res, ".", ms=2)
        ax.set_xlabel("planted offset (mV)")
        ax.set_ylabel("residual after trim (mV)")
        ax.set_title("Model: trim residual", fontsize=9)
        save(fig, ax, "model_trim_residual", f"model: {model_name}; {model_dir}/trim_residual.csv",
             f"The model's residual offset after the trim search against the planted offset, {model_name}: "
             f"{model_dir}/trim_residual.csv.")
    if model and model["noise_record.csv"]:
        n, vin = model["noise_record.csv"]
        fig, ax = plt.subplots(figsize=(5, 3))
        ax.plot(n, vin, "-", lw=0.4)
        ax.set_xlabel("sample")
        ax.set_ylabel("input-referred (uV)")
        ax.set_title("Model: noise record", fontsize=9)
        save(fig, ax, "model_noise", f"model: {model_name}; {model_dir}/noise_record.csv",
             f"The model's noise record (sampled kT/C and the OTA's noise density from .noise), {model_name}: "
             f"{model_dir}/noise_record.csv.")
    return made


# ---- the document ----
def section(text, heading):
    """The lines under a '## heading' of a markdown file, up to the next heading."""
    out, on = [], False
    for line in text.splitlines():
        if line.startswith("## "):
            on = line[3:].startswith(heading)
            continue
        if on:
            out.append(line)
    if not out:
        raise SheetError(f"no section '## {heading}'")
    return "\n".join(out).strip()


def first_table(text, start):
    """The markdown table whose first line starts with start, and the paragraph after it."""
    lines = text.splitlines()
    i = next((k for k, ln in enumerate(lines) if ln.startswith(start)), None)
    if i is None:
        raise SheetError(f"no table starting {start!r}")
    j = i
    while j < len(lines) and lines[j].startswith("|"):
        j += 1
    after = []
    for ln in lines[j + 1:]:
        if not ln.strip():
            break
        after.append(ln)
    return "\n".join(lines[i:j]), " ".join(after)


def cell(text):
    return str(text).replace("|", "/")


def gds_inputs(run):
    """{path: sha256} of the layouts that a run read, from its report.json."""
    rep = Path(run) / "report.json"
    if not rep.is_file():
        return {}
    try:
        inputs = json.loads(rep.read_text()).get("inputs", {})
    except ValueError as error:
        raise SheetError(f"{rep}: garbled ({error})") from None
    return {k: v for k, v in inputs.items() if k.endswith(".gds")}


def noise_rms(cols):
    n = len(cols[1])
    mean = sum(cols[1]) / n
    return math.sqrt(sum((v - mean) ** 2 for v in cols[1]) / n)


def render(run, config, pending, runname, model, model_name, made, docdir, interfaces, layout_png,
           model_dir="build/model"):
    sheet = rows(run, config, pending)
    rep = Path(run) / "report.json"
    verdict = json.loads(rep.read_text()).get("verdict", "?") if rep.is_file() else "not recorded"
    by = {r["name"]: r for r in sheet}
    out = []
    w = out.append

    w("# Wilrot datasheet")
    w("")
    w(f"Generated by scripts/datasheet.py (`make datasheet`) from {runname}, signoff folder "
      f"{shown(run)}, verdict SIGNOFF {verdict}; do not edit it by hand, rerun the generator. "
      f"Every figure below names the run that made it.")
    w("")

    w("## What Wilrot is")
    w("")
    w("Wilrot is a switched-capacitor amplifier with dynamic element matching and a gain of 7, on SKY130, "
      "for a thermocouple or bridge channel. Eight 1 pF MIM units share the virtual ground (VG) of one "
      "two-stage Miller OTA. In each 10 us clock cycle seven units carry the input charge and one closes "
      "the feedback; the feedback role walks over all eight units, so that the gain averaged over one "
      "rotation of eight cycles is first-order free of capacitor mismatch (Heidary, Wang, Meijer, "
      "\"Development and investigation of a switched-capacitor instrumentation amplifier with "
      "dynamic-element-matching feedback\", section 2). The inputs pass 5 V transmission gates, so the "
      "common mode may sit anywhere from 0 V to VDDH. After reset a controller trims the OTA's offset "
      "with a 5-bit successive-approximation search on a current DAC in the OTA's first stage (or loads "
      "a production code), then runs the rotation. You supply a 100 kHz clock and a 0.5 V reference.")
    w("")
    w("Blocks: the core (capacitor array, 16 input transmission gates, 8 OUT switches, 24 level shifters "
      "and a VDD-presence lockout; drawn), the OTA with its trim DAC and bias, the reset and trim switches "
      "with the VG clamp, a StrongARM comparator, the phase generator, and the controller "
      "(rtl/wilrot_ctrl.sv). doc/blocks.md describes each block.")
    w("")

    w("## Pins")
    w("")
    w(first_table(section(interfaces, "Ports of Wilrot"), "| port")[0])
    w("")

    w("## Operating conditions")
    w("")
    w("The rows are simulated at these corners, the ones signoff runs (mismatch rows at the corner they name):")
    w("")
    w("| corner | process | VDD (V) | VDDH (V) | temperature (C) | resistors, capacitors |")
    w("|---|---|---|---|---|---|")
    for c in config["corner"]:
        vddh = (c.get("params") or {}).get("vddh", "")
        rc = f"{c.get('res', 'typical')}, {c.get('cap', 'typical')}"
        w(f"| {c['name']} | {c.get('process', '')} | {c['vdd']:g} | {vddh} | {c['temp']:g} | {rc} |")
    w("")
    r = rig(run, config)
    if r and {"vref", "rref", "cref"} <= set(r):
        w(f"Every figure assumes VREF from a {si(r['vref'], 'V')} source behind {si(r['rref'], 'ohm')} with "
          f"{si(r['cref'], 'F')} to ground (the VREF source impedance of the run's gain deck); any charge returned "
          f"to the VREF pin becomes a slow offset drift through it. The inputs are driven through "
          f"{si(r.get('rinp', '?'), 'ohm')} each, CLK has {si(r.get('clk_edge', '?'), 's')} edges and a period of "
          f"{si(r.get('clk_period', '?'), 's')}, and OUT carries 2 pF (the next stage).")
    else:
        w("The run holds no gain deck at the typical corner, so its VREF source impedance is not shown here.")
    w("")
    lin, cm = linearity_curves(run, config), cm_curves(run, config)
    span = []
    if lin:
        vx = [p[0] for pts in lin.values() for p in pts]
        span.append(f"Vx (VINP - VINN) from {min(vx):g} to {max(vx):g} mV (linearity bench)")
    if cm:
        v = [p[0] for pts in cm.values() for p in pts]
        span.append(f"the input common mode from {min(v):g} to {max(v):g} V (cm bench)")
    if span:
        w(f"The runs cover {' and '.join(span)}; the inputs may sit anywhere from 0 V to VDDH.")
        w("")

    w("## Electrical characteristics")
    w("")
    w(f"Every row of the specification, from {runname}: spec/table.md and spec/values.csv of "
      f"{shown(run)}. Min and max are over every corner, condition and sample that the row covers; typ is "
      f"the plain run at the typical corner. From says what the figure simulates: \"extracted wilrot_core\" "
      f"is the drawn core's extracted netlist (capacitance only) with the other blocks as schematics, "
      f"\"schematic\" is transistor schematics with estimated wire loads, \"model\" is the real-number model, \"RTL in Icarus\" the controller's own benches and "
      f"\"routed controller\" the controller after the OpenROAD flow. Worst is the figure nearest its limit.")
    w("")
    w("| Row | Parameter | Limit | Min | Typ | Max | Unit | Worst | Conditions | From | Status |")
    w("|---|---|---|---|---|---|---|---|---|---|---|")
    for x in sheet:
        lo = fmt(x["least"]) if x["least"] is not None else ""
        hi = fmt(x["greatest"]) if x["greatest"] is not None else ""
        wat = f"{fmt(x['worst'][1])} at {x['worst'][0]}" if x["worst"] else ""
        w(f"| {x['name']} | {cell(x['about'])} | {x['limit']} | {lo} | {x['typ']} | {hi} | {x['unit']} | {cell(wat)} "
          f"| {cell(x['conditions'])} | {x['source']} | {x['status']} |")
    w("")
    open_rows = [x for x in sheet if not x["status"].startswith(("met", "measured"))]
    if open_rows:
        w("Rows not met in this run:")
        w("")
        for x in open_rows:
            why = x["pending"] or x["report"] or "no reason recorded"
            w(f"- {x['name']}, {x['status']}: {why}")
        w("")

    w("## Noise")
    w("")
    noise = [x for x in sheet if x["spec"]["figure"].startswith("noise.")]
    for x in noise:
        w(f"Row {x['name']}, {x['status']}. The figure is an estimate from .noise with sampled kT/C: ngspice "
          f"has no periodic noise analysis and its devices are silent in transient, so the noise bench runs "
          f".noise on each phase as a linear circuit at its own operating point. phi1 gives the noise frozen "
          f"on the input units when RST opens (the sampled kT/C, referred 1:1), phi2 the total noise of OUT "
          f"over 7; one sample's variance is their sum, and the 4,000 samples of a 40 ms measurement average "
          f"it. It counts the OTA's low-frequency noise in both phases as independent, so it reads high.")
        w("")
        w(f"| input-referred, uV rms | " + " | ".join(corners(config)) + " |")
        w("|---|" + "---|" * len(corners(config)))
        for name, what in (("vn_phi1_uv", "one sample, phi1 (sampled kT/C and the OTA)"),
                           ("vn_phi2_uv", "one sample, phi2 (amplify)"),
                           (x["spec"]["figure"].split(".")[1], "over 40 ms (4,000 samples)")):
            per = bench_figure(run, "noise", name, config)
            w(f"| {what} | " + " | ".join(fmt(per[c][-1]) if c in per else "not run" for c in corners(config)) + " |")
        w("")
        w(f"From {runname}, the noise bench ({source('noise', run, config)}).")
    if not noise:
        w("No noise row in the configuration.")
    w("")
    rec = model["noise_record.csv"] if model else None
    if rec:
        w(f"The model's 40 ms record beside it ({model_dir}/noise_record.csv, {model_name}): "
          f"{len(rec[0])} samples, rms about their mean {fmt(noise_rms(rec))} uV.")
    else:
        w(f"The model's 40 ms noise record ({model_dir}/noise_record.csv): not run.")
    w("")

    w("## Timing of the phases and of VALID")
    w("")
    w("- CLK high is phi1: RST closes, the feedback unit's OUT switch and the seven other units' VINP "
      "gates close, and the units sample VINP. At the CLK fall RST opens at once, after D1 the VINP gates "
      "open, after D2 the VINN gates close and phi2 (amplify) starts: OUT settles to VREF + 7 (VINP - VINN).")
    w("- VALID rises when phi2 starts and falls at the next CLK rise, at logic level, before any switch "
      "moves. The fall of VALID is the sampling instant: sample OUT on it. The OUT switch and the VINN "
      "gates open no sooner than 20 ns after it.")
    w("- In the break between cycles the pointer moves to the next unit; a bottom plate changes connection "
      "only while all three of its switches are open.")
    w("- Reset: RST_N low opens every switch at once; its release passes a two-flop synchroniser, and the "
      "trim runs 6 cycles (5 bits, one cycle a bit, and one to set the last bit) before DONE rises and RUN starts with unit 0. With "
      "TRIM_LOAD high at the release the code TRIM_IN4..0 is loaded and no search runs. VALID is low "
      "outside RUN.")
    w("")
    try:
        delay_table, delay_note = first_table(interfaces, "| delay or gap")
        w(delay_table)
        w("")
        w(f"Delays as doc/interfaces.md records them, not from this run: {delay_note[:1].lower()}{delay_note[1:]}")
        w("")
    except SheetError:
        w("doc/interfaces.md gives no delay table.")
        w("")
    w(f"From {runname}, the gain bench ({source('gain', run, config)}):")
    w("")
    w("| figure | " + " | ".join(corners(config)) + " |")
    w("|---|" + "---|" * len(corners(config)))
    for name, what in (("trim_cycles", "CLK cycles from reset release to DONE"),
                       ("gap_min_ns", "least bottom-plate gap after the shifters (ns)"),
                       ("break_out_mv", "OUT kick in the break, the new feedback unit's plate (mV)"),
                       ("done_settling_us", "DONE's rise to the first zero reading from which OUT's offset stays "
                        "within 10 uV of the zero rotation's last reading (us; readings one a cycle)")):
        per = bench_figure(run, "gain", name, config)
        ran = bench_figure(run, "gain", "gain_avg", config)
        w(f"| {what} | " + " | ".join(fmt(per[c][-1]) if c in per else "not read (post.log)" if c in ran else "not run"
                                     for c in corners(config)) + " |")
    w("")

    w("## Plots")
    w("")
    titles = {"cm_gain": "Gain against common mode", "nonlinearity": "Non-linearity against Vx",
              "trim": "Trim transfer", "offset_samples": "Offset before and after trim"}
    for key, title in titles.items():
        w(f"### {title}")
        w("")
        if key in made:
            path, caption = made[key]
            w(f"![{title}]({Path(path).relative_to(docdir).as_posix()})")
            w("")
            w(caption)
        else:
            w(f"Not run in {runname}.")
        w("")
    if "offset_samples" in made:
        bad = [s for s in sample_offsets(run, "gain", 0) if s[1] is None]
        for s in bad:
            w(f"- sample {s[0]}: refused: {s[3]}")
        if bad:
            w("")

    w("## The model's records")
    w("")
    if model is None or all(v is None for v in model.values()):
        w(f"The model's records ({model_dir}: records.txt, nonlinearity.csv, trim_residual.csv, "
          f"noise_record.csv): not run.")
        w("")
    else:
        w(f"Records of the real-number model, {model_name}, too long for a transistor run.")
        w("")
        rec = model["records.txt"]
        if rec:
            w("| record | value |")
            w("|---|---|")
            for k, v in rec.items():
                w(f"| {cell(k)} | {cell(v)} |")
        else:
            w("records.txt: not run.")
        w("")
        for name, what in (("nonlinearity.csv", "non-linearity over Vx, both signs (in the plot above)"),
                           ("trim_residual.csv", "trim residual over offsets across the range"),
                           ("noise_record.csv", "noise record with sampled kT/C")):
            cols = model[name]
            if cols is None:
                w(f"- {name}, {what}: not run.")
                continue
            n = len(cols[0])
            extra = ""
            if name == "trim_residual.csv":
                extra = f"; worst residual magnitude {fmt(max(abs(v) for v in cols[2]))} mV"
            if name == "noise_record.csv":
                extra = f"; rms about the mean {fmt(noise_rms(cols))} uV"
            if name == "nonlinearity.csv":
                extra = f"; Vx {fmt(min(cols[0]))} to {fmt(max(cols[0]))} mV"
            w(f"- {name}, {what}: {n} points{extra}.")
        w("")
        for key, title in (("model_trim_residual", "Model: trim residual"), ("model_noise", "Model: noise record")):
            if key in made:
                path, caption = made[key]
                w(f"![{title}]({Path(path).relative_to(docdir).as_posix()})")
                w("")
                w(caption)
                w("")

    w("## Layout")
    w("")
    if layout_png.is_file():
        w(f"![the core's layout]({layout_png.relative_to(docdir).as_posix()})")
        w("")
        w("The core as layout/wilrot_core.py draws it: the eight units as sixteen half units in common "
          "centroid inside a ring of dummies, the switches and level shifters of each unit in a slice on the "
          "left, a VSS shield between them and the array. The picture is made by `klayout -b -r layout/plot.py` "
          "from build/layout/wilrot_core.gds; doc/layout.md gives its checks and figures, and how you rebuild it.")
        gds = gds_inputs(run)
        if gds:
            w("")
            w(f"The layout that {runname} extracted: " + ", ".join(f"{k} (sha256 {v[:12]})" for k, v in gds.items())
              + ", as its report.json records it.")
    else:
        w("doc/layout.png is not there: run `make layout` and `klayout -b -r layout/plot.py`.")
    w("")

    w("## What the figures leave out")
    w("")
    w("- The kit's MIM model (cap_mim_m3_1) is a plain area capacitor with mismatch: it has no voltage "
      "coefficient and no bottom-plate parasitic. The extraction adds the drawn wiring only, so a voltage "
      "coefficient of the units is not in the non-linearity figures.")
    w("- The extraction is capacitance only, and it counts the top plate over the bottom plate beside the "
      "MIM device (about 4% of each unit, the same in every unit), so the whole circuit sees a little more "
      "capacitance per unit than the silicon has; the gain ratio is unchanged.")
    w("- Blocks other than the core are schematics with estimated wire loads; the kit's standard cells "
      "are the kit's layouts, extracted.")
    w("- Noise is an estimate from .noise with sampled kT/C (above), not a transient noise run.")
    w("")
    return "\n".join(out)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("run", help="a signoff output folder, such as build/signoff/wilrot")
    ap.add_argument("--name", default="", help="the run's name, for example 'the closing CI of 2026-12-23'")
    ap.add_argument("--config", default=str(ROOT / "signoff" / "wilrot.toml"))
    ap.add_argument("--pending", default=str(ROOT / "signoff" / "pending"))
    ap.add_argument("--model", default=str(ROOT / "build" / "model"), help="the model's records")
    ap.add_argument("--model-name", default="", help="the run that made the model's records")
    ap.add_argument("--out", default=str(ROOT / "doc" / "datasheet.md"))
    args = ap.parse_args(argv)
    try:
        run = Path(args.run)
        for need_file in ("table.md", "values.csv"):
            need(run / "spec" / need_file)
        when = datetime.date.fromtimestamp((run / "spec" / "table.md").stat().st_mtime).isoformat()
        runname = args.name or f"the signoff run of {when}"
        config = read_config(args.config)
        pending = read_pending(args.pending, config["name"])
        model = model_records(args.model)
        model_name = args.model_name
        if not model_name:
            dated = [(Path(args.model) / f).stat().st_mtime for f, v in model.items() if v is not None]
            model_name = (f"the model's records in {shown(args.model)} of "
                          f"{datetime.date.fromtimestamp(max(dated)).isoformat()}") if dated else "not run"
        out = Path(args.out).resolve()
        docdir = out.parent
        made = plots(run, config, runname, model, model_name, docdir / "plots", shown(args.model))
        interfaces = need(ROOT / "doc" / "interfaces.md")
        text = render(run, config, pending, runname, model, model_name, made, docdir, interfaces,
                      docdir / "layout.png", shown(args.model))
    except SheetError as error:
        sys.exit(f"datasheet: {error}")
    out.write_text(text + "\n")
    print(f"datasheet: {shown(out)} from {runname}, {len(made)} plots in {shown(docdir / 'plots')}")


if __name__ == "__main__":
    main()
