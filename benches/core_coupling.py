"""Wilrot core coupling onto VG."""

import os
import re
import sys
from pathlib import Path

UNITS = range(8)
# gate lines that switch in the break while VG floats, sign of their step at the CLK fall
STEP = {"gp": -1, "gpb": +1, "gn": +1, "gnb": -1}
FIXED = {"vg", "vss", "vdd", "vddh", "vinp", "vinn", "out"} | {f"bot{j}" for j in UNITS}
UNIT = {"f": 1e-15, "p": 1e-12, "a": 1e-18, "n": 1e-9}


def farads(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpan]?)", text)
    if not match:
        raise SystemExit(f"core_coupling: a capacitor value '{text}' is not read")
    return float(match[1]) * UNIT.get(match[2], 1.0)


def couplings(netlist):
    """Capacitance from each net to VG, in fF, from the wilrot_core subcircuit's capacitors."""
    inside, found, nets, to_vg = False, False, set(), {}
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
        elif inside and head[0] in "cx" and len(words) >= 3:
            nets.update(w.lower() for w in words[1:5] if "=" not in w)
            if head.startswith("c") and len(words) >= 4:
                a, b = words[1].lower(), words[2].lower()
                if "vg" in (a, b) and a != b:
                    other = b if a == "vg" else a
                    to_vg[other] = to_vg.get(other, 0.0) + farads(words[3]) * 1e15
    # a missing subcircuit, extraction or gate label would read as 0 fF: refuse it
    if not found:
        raise SystemExit(f"core_coupling: no wilrot_core subcircuit in {netlist}")
    if not to_vg:
        raise SystemExit("core_coupling: no capacitor on VG in the wilrot_core subcircuit (was it extracted?)")
    missing = sorted(f"{line}{j}" for line in STEP for j in UNITS if f"{line}{j}" not in nets)
    if missing:
        raise SystemExit(f"core_coupling: gate nets {', '.join(missing)} are not in the extracted netlist (labels lost?)")
    return to_vg


def main():
    netlist = os.environ.get("SIGNOFF_NETLIST") or sys.argv[1]
    to_vg = couplings(netlist)
    c = lambda net: to_vg.get(net, 0.0)  # noqa: E731
    # net step onto VG at the CLK fall with unit p as the feedback unit, worst over the roles
    net = [sum(s * c(f"{line}{j}") for j in UNITS if j != p for line, s in STEP.items()) for p in UNITS]
    gross = sum(c(f"{line}{j}") for j in UNITS for line in STEP)
    other = sum(v for k, v in to_vg.items() if k not in FIXED and not re.fullmatch(r"g[pn]b?\d", k))
    print(f"out_vg_ff = {c('out'):.4g}")
    print(f"gate_vg_net_ff = {max(abs(x) for x in net):.4g}")
    print(f"gate_vg_gross_ff = {gross:.4g}")
    print(f"other_vg_ff = {other:.4g}")
    print(f"vinp_vg_ff = {c('vinp'):.4g}")
    print(f"vinn_vg_ff = {c('vinn'):.4g}")


if __name__ == "__main__":
    main()
