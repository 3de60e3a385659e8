# Wilrot

Wilrot is a switched-capacitor amplifier with dynamic element matching, gain 7, on SKY130, for the
thermocouple and bridge channel of an industrial sensor-interface chip. Eight 1 pF MIM units share the
virtual ground of one two-stage OTA; in each 10 us clock cycle seven of them carry the input charge and
one closes the feedback, and the feedback role walks over all eight units, so that the gain averaged over
one rotation is 7 + (1/8) sum d_j^2, first-order free of capacitor mismatch (Heidary, Wang, Meijer,
"Development and investigation of a switched-capacitor instrumentation amplifier with
dynamic-element-matching feedback", section 2). Its input common mode runs from 0 V to the 5 V rail
through 5 V transmission gates and level shifters; after reset a controller trims the OTA's offset with
a 5-bit successive-approximation search on a current DAC in the OTA's first stage, then runs the
rotation. Core supply 1.62 to 1.98 V, input-switch supply 4.5 to 5.5 V, -40 to 125 C, 100 kHz clock,
0.5 V reference from outside.

Every block is transistors, sized from gm/ID tables; the core (the capacitor array with its
switches and level shifters) is drawn by layout/wilrot_core.py and simulated extracted in every
whole-circuit run. What is not met or not built yet is signoff/pending, which CI prints.

Every figure here assumes VREF from a 0.5 V source behind 1 kohm with 100 nF to ground (a 100 us
time constant), the inputs behind 1 kohm each and 2 pF on OUT: the rig of doc/benches.md.

## Block diagram

```
 VINP ─┬─[TG5]─┐                        ┌─[RST]─┐   clamp VG-VREF           wilrot_reset
 VINN ─┼─[TG5]─┼─ BOT_j ═╡C_j 1 pF╞═ VG ─┼──(-)   │
 OUT ──┴─[N5]──┘   (x8 units)           │   OTA ─┴── OUT ──> next stage (2 pF), COMP(+)
   wilrot_core: 8 units, 16 TGs,        VREF ─[TRM]┴──(+) T[4:0]       VREF ──> COMP(-)
   8 OUT switches, 24 level shifters,          wilrot_ota + wilrot_bias     wilrot_comp (StrongARM)
   VDD-presence lockout
 CLK ──> wilrot_phases (non-overlap, PTR latched in the break, gating, VALID) ──> shifters ──> gates
 CLK, RST_N, TRIM_LOAD, TRIM_IN, Q ──> rtl/wilrot_ctrl.sv (OFF / TRIM / RUN, search, pointer, DONE)
```

| file | block |
|---|---|
| cells/wilrot.spice | top level (ports VDD VDDH VSS VINP VINN VREF OUT VALID CLK RST_N TRIM_LOAD TRIM_IN0..4 TRIM_OUT0..4 DONE) |
| cells/wilrot_bias.spice | self-biased reference with start-up |
| cells/wilrot_ota.spice | two-stage Miller OTA, pfet_01v8_lvt pair, 5-bit trim DAC |
| cells/wilrot_core.spice, wilrot_tg, wilrot_ls | capacitor array, 5 V switches, level shifters, VDD-presence lockout |
| cells/wilrot_reset.spice | RST and TRM switches, VG clamp |
| cells/wilrot_comp.spice | StrongARM comparator with SR latch |
| cells/wilrot_phases.spice | non-overlap phases, PTR latch, per-unit gating, VALID |
| rtl/wilrot_ctrl.sv | controller, run in ngspice through d_cosim (Icarus) |
| benches/ | ngspice decks: gain, linearity, cm, trim, trim_search, loop, startup, noise, and block benches |
| measure/ | figures from the sampled OUT values and gate states, with tests in tests/ |
| layout/ | the core's layout script (gdstk), its devices from the kit's generators (Magic), the PNG |
| doc/ | interfaces.md (ports, timing), blocks.md, benches.md, layout.md, design_review.rst (the review table), ci_budget.md, sizes.md (generated) |

## The drawn core

![the core's layout](doc/layout.png)

The core as layout/wilrot_core.py draws it (made by `klayout -b -r layout/plot.py` from
build/layout/wilrot_core.gds): the eight units as sixteen half units in common centroid inside a
ring of dummies, the switches and level shifters of one unit in each slice on the left, the VSS
shield between them and the array. It passes the kit's KLayout deck and Magic's full rules with no
error and matches its schematic in LVS; doc/layout.md gives its figures.

## Results

The table of the closing run follows when it has ended.

## Commands

    make sim                               # the gain bench at the typical corner
    make sim CORNER=ss VDD=1.62 TEMP=-40   # at another condition (VDDH follows the corner)
    make mc SEEDS=40 VDD=1.62              # the gain bench's 40 fixed-seed mismatch samples, ss_cold
    make layout drc lvs pex                # the core's GDS (build/layout), its checks, its extraction
    make test                              # measurement tests, build, signoff run, pending list

`make sim`, `make mc` and `make test` install the Python packages they import first, and the long
runs print "progress: cycle N" every 30 s. `make tables` and `make sizes` remake the gm/ID tables
(build/tables) and doc/sizes.md.

## Tools

ngspice 45 with XSPICE d_cosim and the Icarus shim (ivlng), Icarus Verilog 13, Magic, netgen and
KLayout (its Python module for the layout picture), Python 3 with numpy, pytest and gdstk, the sky130A
kit under $PDK_ROOT, GNU make, and `signoff`, the project's sign-off tool, which
runs every bench at the locked corners and judges each figure against the specification's limits.
Its last line is the verdict: only SIGNOFF PASS is signed off; SIGNOFF OPEN means that all that failed
stands in signoff/pending.
