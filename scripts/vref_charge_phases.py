"""Charge into the VREF pin by phase of each cycle."""

import argparse
import sys

import numpy as np

sys.path.insert(0, ".")
from measure import rawfile, wilrot  # noqa: E402

# phi2's share starts this far before the CLK fall: TRM and the SP gates move after it
EARLY = 20e-9


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("raw", help="run.raw of a whole-circuit run that saves i_vref and vg")
    ap.add_argument("--vdd", type=float, default=1.8)
    ap.add_argument("--vddh", type=float, default=5.0)
    ap.add_argument("--cycles", default="3:10", help="first:last cycle")
    args = ap.parse_args(argv)
    first, last = (int(x) for x in args.cycles.split(":"))
    run = rawfile.read(args.raw)
    r = wilrot.Run(run, args.vdd, args.vddh)
    (i_vref, vg, vref) = wilrot.need(run, "i_vref", "vg", "vref")
    print("cycle  phi1 fC  phi2 fC  VG-VREF before the fall mV")
    for n in range(first, last + 1):
        rise, end = r.rises[n], r.rises[n + 1]
        fall = rise + r.period / 2
        q1 = r.integral(i_vref, rise, fall - EARLY)
        q2 = r.integral(i_vref, fall - EARLY, end)
        dv = float(np.interp(fall - 1.5 * EARLY, r.t, vg - vref))
        print(f"{n:5d}  {q1 * 1e15:7.2f}  {q2 * 1e15:7.2f}  {dv * 1e3:8.3f}")


if __name__ == "__main__":
    main()
