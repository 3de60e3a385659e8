"""Wilrot model bench."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure import rawfile, wilrot  # noqa: E402
import decks  # noqa: E402
from decks import ERROR  # noqa: E402

VX, VCM, VREF = 4.088e-3, 2.5, 0.5
ZERO, SIGNAL = (4, 11), (12, 19)
# CLK fall to the input units closing on VINN: D1 + D2 at ss_cold, the slowest (doc/interfaces.md)
T_BREAK = 0.35e-6
F_AC = 1e3
UNITS = range(8)
# OUT - VREF of the model's gain table beside 0: -0.2, -0.1, -0.05, +0.05, +0.1, +0.2 V
SHIFTS = ["m20", "m10", "m05", "p05", "p10", "p20"]
SHIFT_V = [-0.2, -0.1, -0.05, 0.05, 0.1, 0.2]
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")
RTL = [ROOT / "benches" / "model_tb.sv", ROOT / "rtl" / "wilrot_model.sv", ROOT / "rtl" / "wilrot_ctrl.sv"]


class BenchError(Exception):
    """A simulation failed or a figure can't be made: the reason says which."""


def deck_text(path):
    """The deck with its project .include files read in."""
    try:
        return decks.deck_text(path)
    except decks.DeckError as error:
        raise BenchError(str(error)) from None


class Corner:
    """The corner signoff runs the bench at: its header, netlist, supplies and folder."""

    def __init__(self, env=os.environ):
        try:
            self.dir = Path(env["SIGNOFF_DIR"])
            self.header, self.netlist = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
            self.vdd, self.vddh = float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_VDDH"])
            self.temp = float(env["SIGNOFF_TEMP"])
        except KeyError as missing:
            raise BenchError(f"{missing} is not set: run it through signoff") from None
        except ValueError as bad:
            raise BenchError(f"a corner variable is not a number: {bad}") from None
        self.env = dict(env)

    def start(self, name, deck):
        """Write DECK (benches/...) for this corner into its own folder and start ngspice on it."""
        folder = self.dir / name
        folder.mkdir(parents=True, exist_ok=True)
        body = deck_text(ROOT / "benches" / deck)
        vvp = ROOT / "build" / "rtl" / "wilrot_ctrl_sim.vvp"
        if "$ROOT/build/rtl/" in body:
            if not vvp.is_file():
                raise BenchError(f"{vvp} is missing: run make rtl")
            link = folder / vvp.name
            link.unlink(missing_ok=True)
            link.symlink_to(vvp)
            body = body.replace(f"$ROOT/build/rtl/{vvp.name}", f"./{vvp.name}")
        title, _, rest = body.partition("\n")
        text = (f"{title}\n.include {self.header}\n.include {self.netlist}\n{rest}\n"
                f".param vdd={self.vdd} vddh={self.vddh}\n.end\n")
        (folder / "run.sp").write_text(text)
        log = open(folder / "run.log", "w")
        proc = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                env=self.env)
        return name, folder, log, proc

    @staticmethod
    def finish(run, names=(), raw=False):
        """Wait for a run; its figures NAMES (echo lines) as floats, and the raw file if asked."""
        name, folder, log, proc = run
        code = proc.wait()
        log.close()
        text = (folder / "run.log").read_text(errors="replace")
        errors = [line.strip() for line in text.split("\n") if ERROR.search(line)]
        if code or errors:
            raise BenchError(f"{name}: ngspice exit {code}, {errors[:2]} (see {folder}/run.log)")
        found = {}
        for line in text.split("\n"):
            match = FIGURE.match(line)
            if match:
                found[match[1].lower()] = float(match[2])
        missing = [n for n in names if n not in found or not math.isfinite(found[n])]
        if missing:
            raise BenchError(f"{name}: no figure {', '.join(missing)} in {folder}/run.log")
        if raw:
            try:
                return found, rawfile.read(folder / "run.raw")
            except rawfile.RawError as error:
                raise BenchError(f"{name}: {error}") from None
        return found


def core_units(netlist):
    """The units of the core as simulated: MIM devices and other capacitors from VG to each bottom plate."""
    inside = found = False
    mim, other = {j: 0 for j in UNITS}, {j: 0.0 for j in UNITS}
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = words[1].lower() == "wilrot_core"
            found = found or inside
        elif head == ".ends":
            inside = False
        elif inside and len(words) >= 4 and head[0] in "xc":
            nets = {words[1].lower(), words[2].lower()}
            plate = [j for j in UNITS if nets == {"vg", f"bot{j}"}]
            if not plate:
                continue
            if head[0] == "x" and "cap_mim" in words[3].lower():
                mim[plate[0]] += 1
            elif head[0] == "c":
                other[plate[0]] += float(re.sub(r"[fF]$", "e-15", words[3]))
    if not found:
        raise BenchError(f"no wilrot_core subcircuit in {netlist}")
    empty = [j for j in UNITS if not mim[j]]
    if empty:
        raise BenchError(f"units {empty} have no MIM device from VG to their bottom plate in {netlist}")
    return mim, other


def capacitances(caps, cvg):
    """Unit capacitances, OUT-VG coupling and the VG parasitic, in F, from the AC currents at F_AC."""
    w = 2 * math.pi * F_AC
    sign = 1.0 if caps["iunit0"] > 0 else -1.0
    c = [sign * (caps[f"iunit{j}"] - caps["ibase"]) / w for j in UNITS]
    if min(c) <= 0:
        raise BenchError(f"a unit capacitance is not positive: {c}")
    cov = abs(caps["iov"]) / w
    total = abs(cvg["icvg"]) / w
    cp = total - sum(c) - cov
    if cp <= 0:
        raise BenchError(f"VG's total {total * 1e15:.1f} fF is less than its units' {sum(c) * 1e15:.1f} fF")
    return c, cov, cp


def block_params(corner):
    """The model's parameters from block runs at this corner (two ngspice at once)."""
    mim, wires = core_units(corner.netlist)
    caps = corner.finish(corner.start("caps", "model_caps.sp"), ["ibase", "iov"] + [f"iunit{j}" for j in UNITS])
    trim = corner.finish(corner.start("trim", "model_trim.sp"),
                         ["vos_code0_mv", "vos_code15_mv", "vos_code16_mv", "vos_code31_mv"])
    ota = corner.finish(corner.start("ota", "model_ota.sp"),
                        ["icvg", "a0_db", "gbw_hz", "u_0_v"] + [f"{x}_{k}_{u}" for k in SHIFTS for x, u in (("a0", "db"), ("u", "v"))])
    # the gain table stands at fixed OUT - VREF: the deck's OUT must be there
    for k, at in [("0", 0.0)] + list(zip(SHIFTS, SHIFT_V)):
        if abs(ota[f"u_{k}_v"] - at) > 0.02:
            raise BenchError(f"the OTA's gain point {k} sits at OUT - VREF = {ota[f'u_{k}_v']:.4f} V, not {at:+.2f} V")
    inj = corner.finish(corner.start("inj", "model_inj.sp"), ["dvg_mv", "dout_mv"])
    c, cov, cp = capacitances(caps, ota)
    ct, cf = sum(c) + cov + cp, c[0] + cov
    p = {f"C{j}": c[j] for j in UNITS}
    p.update(CP=cp, COV=cov, VDD=corner.vdd, T_BREAK=T_BREAK,
             A0=10 ** (ota["a0_db"] / 20), GBW=ota["gbw_hz"],
             STEP=(trim["vos_code0_mv"] - trim["vos_code31_mv"]) / 31 * 1e-3,
             VOS_DEFAULT=(trim["vos_code15_mv"] + trim["vos_code16_mv"]) / 2 * 1e-3,
             # charge balance on VG across the break, no input step (unit 0 feeding back)
             QINJ=(ct * inj["dvg_mv"] - cf * inj["dout_mv"]) * 1e-3)
    p.update({f"A0_{k.upper()}": 10 ** (ota[f"a0_{k}_db"] / 20) for k in SHIFTS})
    if p["STEP"] <= 0:
        raise BenchError(f"the trim step is {p['STEP'] * 1e3:.3g} mV: a higher code must lower OUT")
    info = {"mim_per_unit": min(mim.values()), "c_wire_vg_ff": sum(wires.values()) * 1e15}
    return p, info


def _word(x):
    """A schedule entry as the bench reads it: integers as such, reals in full."""
    if isinstance(x, int):
        return str(x)
    try:
        return repr(float(x))
    except (TypeError, ValueError):
        return str(x)


def run_model(folder, params, schedule, name="model"):
    """Compile the model bench with PARAMS, run SCHEDULE [(cycles, vinp, vinn, vos, rst_n, trim_load, trim_in)]
    and return {cycle: (valid, unit, out, q, trim, done, settling error)}."""
    folder.mkdir(parents=True, exist_ok=True)
    vvp, sched = folder / f"{name}.vvp", folder / f"{name}.sched"
    sched.write_text("".join(" ".join(_word(x) for x in line) + "\n" for line in schedule))
    args = ["iverilog", "-g2012", "-Wall", "-s", "model_tb", "-o", str(vvp)]
    for key, value in params.items():
        args.append(f"-Pmodel_tb.{key}={value!r}" if isinstance(value, int) else f"-Pmodel_tb.{key}={value:.12e}")
    build = subprocess.run(args + [str(f) for f in RTL], capture_output=True, text=True)
    if build.returncode:
        raise BenchError(f"iverilog: {build.stderr.strip()[:400]}")
    run = subprocess.run(["vvp", "-n", str(vvp), f"+schedule={sched}"], capture_output=True, text=True)
    (folder / f"{name}.log").write_text(run.stdout + run.stderr)
    lines = run.stdout.splitlines()
    if run.returncode or any("error" in line for line in lines) or not any(line.startswith("end ") for line in lines):
        raise BenchError(f"the model's run failed (see {folder}/{name}.log)")
    samples = {}
    for line in lines:
        words = line.split()
        if words and words[0] == "s" and int(words[1]) >= 0:
            n, valid, unit, out, q, code, done, err = words[1:9]
            samples[int(n)] = (int(valid), int(unit), float(out), int(q), int(code), int(done), float(err))
    return samples


def rotation(samples, first, last, vref=VREF):
    """{unit: OUT - VREF} over cycles first..last of the model; each unit once, every sample valid."""
    found = {}
    for n in range(first, last + 1):
        if n not in samples or not samples[n][0]:
            raise BenchError(f"the model gave no valid sample in cycle {n}")
        unit = samples[n][1]
        if unit in found:
            raise BenchError(f"the model's unit {unit} closes the feedback twice in cycles {first}..{last}")
        found[unit] = samples[n][2] - vref
    return found


def worst_settling(samples, first, last):
    """Largest settling error of the model's samples in cycles first..last."""
    missing = [n for n in range(first, last + 1) if n not in samples]
    if missing:
        raise BenchError(f"the model gave no sample in cycles {missing}")
    return max(samples[n][6] for n in range(first, last + 1))


def averaged_gain(samples, vx=VX):
    """The model's offset-corrected averaged gain over the rotation pair of gain_schedule."""
    try:
        return wilrot.averaged_gain(rotation(samples, *ZERO), rotation(samples, *SIGNAL), vx)
    except wilrot.MeasureError as error:
        raise BenchError(f"the model's gain: {error}") from None


def gain_schedule(vx=VX, vcm=VCM, vos=0.0, zero_cycles=ZERO[1] + 1, signal_cycles=SIGNAL[1] - SIGNAL[0] + 1):
    """TRIM_LOAD code 16, release at 3 us, Vx = 0 to the end of cycle ZERO's last, then Vx: as model_gain.sp."""
    return [(zero_cycles, vcm, vcm, vos, 1, 1, 16), (signal_cycles + 1, vcm + vx / 2, vcm - vx / 2, vos, 1, 1, 16)]


def error_pct(model, transistors):
    """Magnitude of the difference of two averaged gains, in % of the transistors'."""
    if not (math.isfinite(model) and math.isfinite(transistors)) or transistors <= 0:
        raise BenchError(f"gains {model!r} and {transistors!r} can't be compared")
    return abs(model - transistors) / transistors * 100


def tau_phi2_ns(params):
    """The amplify loop's time constant: feedback factor Cf / Ct at the OTA's GBW."""
    c = [params[f"C{j}"] for j in UNITS]
    cf, ct = c[0] + params["COV"], sum(c) + params["COV"] + params["CP"]
    return 1e9 / (2 * math.pi * params["GBW"] * cf / ct)


def main_blocks():
    """The model on the block runs alone: its settling, with no transistor rotation."""
    corner = Corner()
    try:
        params, _ = block_params(corner)
        samples = run_model(corner.dir / "model", params, gain_schedule())
        settle = worst_settling(samples, ZERO[0], SIGNAL[1])
    except BenchError as error:
        raise SystemExit(f"model_blocks: {error}")
    for name, value in {"settling_error_ppm": settle * 1e6, "gain_avg": averaged_gain(samples),
                        "gbw_mhz": params["GBW"] / 1e6, "tau_phi2_ns": tau_phi2_ns(params)}.items():
        print(f"{name} = {value:.10g}")


def main():
    if sys.argv[1:] == ["--blocks"]:
        return main_blocks()
    if sys.argv[1:]:
        raise SystemExit(f"model: unknown arguments {sys.argv[1:]} (only --blocks)")
    corner = Corner()
    # the transistors' rotation pair first: the longest run, beside the block runs
    whole = corner.start("whole", "model_gain.sp")
    try:
        params, info = block_params(corner)
        samples = run_model(corner.dir / "model", params, gain_schedule())
        zero = rotation(samples, *ZERO)
        g_model = averaged_gain(samples)
        settle = worst_settling(samples, ZERO[0], SIGNAL[1])
        _, raw = corner.finish(whole, raw=True)
        r = wilrot.Run(raw, corner.vdd, corner.vddh)
        t_zero, t_signal = r.window(*ZERO), r.window(*SIGNAL)
        g_tr = wilrot.averaged_gain(t_zero, t_signal, VX)
    except (wilrot.MeasureError, BenchError) as error:
        whole[3].kill()
        raise SystemExit(f"model: {error}")
    c = [params[f"C{j}"] for j in UNITS]
    cf, ct = c[0] + params["COV"], sum(c) + params["COV"] + params["CP"]
    figures = {
        "gain_error_pct": error_pct(g_model, g_tr),
        "gain_avg": g_model,
        "gain_transistors": g_tr,
        "settling_error_ppm": settle * 1e6,
        "feedback_units": len(zero),
        "out_offset_mv": sum(zero.values()) / len(zero) * 1e3,
        "out_offset_transistors_mv": sum(t_zero.values()) / len(t_zero) * 1e3,
        "a0_db": 20 * math.log10(params["A0"]),
        **{f"a0_{k}_db": 20 * math.log10(params[f"A0_{k.upper()}"]) for k in SHIFTS},
        "gbw_mhz": params["GBW"] / 1e6,
        "beta": cf / ct,
        "tau_phi2_ns": tau_phi2_ns(params),
        "c_unit_ff": sum(c) / len(c) * 1e15,
        "c_unit_spread_ff": (max(c) - min(c)) * 1e15,
        "c_vg_parasitic_ff": params["CP"] * 1e15,
        "c_out_vg_ff": params["COV"] * 1e15,
        "c_wire_vg_ff": info["c_wire_vg_ff"],
        "step_mv": params["STEP"] * 1e3,
        "vos_mid_mv": params["VOS_DEFAULT"] * 1e3,
        "qinj_fc": params["QINJ"] * 1e15,
    }
    (corner.dir / "model_params.txt").write_text("".join(f"{k} = {v!r}\n" for k, v in params.items()))
    for name, value in figures.items():
        print(f"{name} = {value:.10g}")


if __name__ == "__main__":
    main()
