# The core's layout

The core (cells/wilrot_core.spice: the eight 1 pF units, their 16 input transmission gates, 8 OUT
switches, 24 level shifters and the VDD-presence detector) is drawn by one script,
layout/wilrot_core.py, and signed off extracted by signoff/wilrot_core.toml. The GDS lives under
build/ and is never committed: you rebuild it with `make layout`.

![the core](layout.png)

## How you build and check it

| command | what it does |
|---|---|
| `make layout` | Magic runs layout/devices.tcl, which draws each kit device the core uses as a cell of its own (build/layout/devices.gds); then layout/wilrot_core.py places them and writes build/layout/wilrot_core.gds |
| `make drc` | `signoff run signoff/wilrot_core.toml --only drc`: the kit's KLayout deck and Magic's full rules |
| `make lvs` | `signoff run signoff/wilrot_core.toml --only lvs`: Magic extracts, netgen matches against the three cells |
| `make pex` | `signoff extract signoff/wilrot_core.toml wilrot_core`: writes build/extracted/wilrot_core.spice, the netlist that every check of the core simulates |
| `klayout -b -r layout/plot.py` | the picture above, doc/layout.png, from build/layout/wilrot_core.gds |

signoff builds nothing, so you run `make layout` before any `signoff run` on the core's
configuration, in CI too. `signoff run signoff/wilrot_core.toml` then runs DRC, LVS, extraction, the
core's rows at tt, ss_cold and ff_hot, and its two planted faults, in about 2.5 minutes on two cores.

## What is where

From left to right, with the detector under the slices:

- Four vertical met4 buses: VSS, VDDH, VDD and OFF (the detector's hold line, not a port).
- Eight slices, one a unit, 18.5 um apart: the shifters of SPj, SNj and SOj, the VINP and VINN
  transmission gates (an nfet and three pfets of 5 um, merged to one 15 um pfet by LVS), and the OUT
  switch. Each slice has its rails on met2 and its gate lines GPj, GPBj, GNj, GNBj, GOj on met2
  tracks, all labelled in the top cell, so the extracted netlist keeps their names (gp0, go3 and so
  on; probes such as v(xcore.gp0) find them).
- VINP and VINN run up over the gates on met4; OUT runs down on met4 beside the OUT switches.
- A met4 VSS bus between the slices and the capacitor array: no OUT or gate line crosses it.
- The bottom-plate fan: eight met4 lines, one a unit, then met2 lines under the array to each half
  unit, with the via2 in the gap beside the piece (no via may sit under a MIM).
- The array: 6 x 6 pieces of 15.66 x 15.66 um (0.50 pF each), 2 um apart. The inner 4 x 4 are the
  half units, placed so that each unit's two halves are point-symmetric about the array's centre:

  | row | columns 0..3 |
  |---|---|
  | 3 | 3 2 1 0 |
  | 2 | 7 6 5 4 |
  | 1 | 4 5 6 7 |
  | 0 | 0 1 2 3 |

  The ring of 20 dummies has both plates on VSS. Every inner piece has a met4 stub on each of its
  four sides, reaching to the middle of the gap, so that neighbours join into one top plate (VG) and
  every piece has the same plate outline over its bottom plate.
- Along the bottom, on met4: OUT, a VSS shield, then VG, which leaves the array at its centre through
  an opening in the bottom dummy row. All three end at the core's right edge, where OUT and VG are
  labelled.

## Figures

All from the extracted netlist (build/extracted/wilrot_core.spice) of the layout as now drawn, runs of 2026-12-23; `signoff run signoff/wilrot_core.toml` of the same layout gave the same rows (core_gain 7.0000 to 7.0002, both couplings 0 fF, both faults caught, SIGNOFF PASS). The extraction reports capacitors down to about 1 aF, so 0 fF means no coupling at that resolution.

| figure | value | limit | run |
|---|---|---|---|
| DRC, KLayout and Magic | no violation | none | `signoff run signoff/wilrot_core.toml` |
| LVS | 305 devices and 31 ports match | match | same |
| area | 56,980 um2 | | same |
| wiring capacitance | 3,418 fF | | same |
| core_gain, tt | 6.99998 | 6.972 to 7.028 | `signoff sim signoff/wilrot_core.toml core --corner tt` |
| core_gain, ss_cold | 7.000011 | 6.972 to 7.028 | the same at ss_cold |
| core_gain, ff_hot | 7.000169 | 6.972 to 7.028 | the same at ff_hot |
| gain spread over the eight roles | 0.028 to 0.039% | | same three runs |
| feedback_units, three corners | 8 | at least 8 | same three runs |
| OUT-VG coupling outside the units (R-3) | 0 fF | at most 0.3 fF | `signoff sim signoff/wilrot_core.toml core_coupling` |
| net gate-line coupling onto VG (C-3) | 0 fF | at most 0.1 fF | `signoff sim signoff/wilrot_core.toml core_coupling` |
| fault vg_shield_short: OUT-VG coupling | 3.256 fF, caught | | `signoff run signoff/wilrot_core.toml` |
| fault frozen_shifter: feedback_units | 7, caught | | same |

### The core bench (benches/core.sp)

The extracted core alone, with ideal sources. VG is held at 0.5 V by a source whose current a
current-controlled source integrates on 1 pF inside the circuit (v(qvg)): integrating the saved
current afterwards misses up to 0.8% of a 1 ns switch spike. One rotation of eight 3 us cycles;
in cycle p unit p is the feedback unit:

| time in the cycle | enables | step | window |
|---|---|---|---|
| 0 | SPi (i != p) and SOp close | | |
| 0.5 us | | VINP +50 mV | 0.3 to 0.9 us: charge of the seven units |
| 1.1 us | | OUT +100 mV | 0.9 to 1.4 us: charge of the feedback unit |
| 1.5 us | SPi open | | |
| 1.7 us | SNi close | | |
| 1.9 us | | VINP back | |
| 2.2 us | | VINN -50 mV | 2.0 to 2.45 us: charge of the seven units |
| 2.6 us | | OUT back | 2.45 to 2.85 us: charge of the feedback unit |
| 2.9 us | SNi and SOp open | | |
| 3.2 us | | VINN back | |

The gain of a role is the charge of the seven units for the 100 mV differential step (+50 mV on
VINP, -50 mV on VINN) over the mean charge of the feedback unit for 100 mV at OUT; gain_ideal is the
mean over the eight roles. Every step lands while its switches are settled and closed, so charge
injection and the gate lines' coupling fall outside the windows. feedback_units counts the roles in
which GOp stays above 90% of VDDH and GPp, GNp below 10% over all four windows.

### The coupling figures (benches/core_coupling.py)

It reads the capacitors of the extracted wilrot_core: out_vg_ff is every capacitor between OUT and
VG; gate_vg_net_ff is the coupling onto VG of the gate lines that switch at the CLK fall while VG
floats (GPi falls, GPBi rises, GNi rises, GNBi falls for the seven sampling units), each signed by
its step, worst of the eight roles. It also prints gate_vg_gross_ff (the same lines without signs),
other_vg_ff (every other net that is not a supply, an input, OUT or a bottom plate) and the VINP and
VINN couplings: all are 0 today, because no wire of those nets comes near VG without VSS or a
bottom plate between them.

### What the extraction counts on VG

Magic counts the met4 top plate over the met3 bottom plate as wiring capacitance beside the MIM
device: 44.2 to 44.5 fF per unit, 4.4% of the unit, the same in every unit to 0.3 fF. The MIM's own
plate lies between the two metals at the top plate's voltage, so the real figure is much lower; as
every unit carries the same amount, the gain is unchanged, and the whole circuit sees 4% more
capacitance on each unit than the silicon will have. VG also carries 36.5 fF of wiring to VSS.

## The planted faults (signoff/wilrot_core.toml)

- vg_shield_short (tests/faults/vg_shield_short.patch): the VSS shield between the OUT and VG leads
  stops at the dummy ring's tap. VSS stays in one piece, so DRC and LVS pass, but OUT and VG run
  side by side for about 50 um; row out_vg_coupling reads 3.256 fF against 0.3 fF.
- frozen_shifter (tests/faults/frozen_shifter.patch): a met3 strap holds unit 3's OUT-switch shifter
  low (its inner node INB on VDD), so unit 3 never takes the feedback (R-4); row feedback_units reads
  7, and core_gain about 1,000.
