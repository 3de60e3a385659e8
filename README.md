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

Every block is transistors, sized from gm/ID tables; a real-number SystemVerilog model
(rtl/wilrot_model.sv, doc/model.md) carries the records too long for a transistor run, and the
controller has its own bench, reset test and routed netlist (doc/logic.md). doc/datasheet.md is the
datasheet; the core (the capacitor array with its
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

The figures of the closing CI of issue 7 (82 minutes, 603 CPU minutes, one row missed: rst_leakage
3.5 pA at ff_hot) are in doc/datasheet.md, generated from that run; the table below is still that of
issue 6 and is superseded by the datasheet.

Figures of the closing CI of issue 6 (`.ci/run` in a fresh clone, 2026-12-23: 105 minutes of wall
time on 8 cores, 802 CPU minutes), at the locked corners tt (1.8 V, 27 C, VDDH 5 V), ss_cold
(1.62 V, -40 C, 4.5 V, passives high) and ff_hot (1.98 V, 125 C, 5.5 V, passives low); mismatch
rows over 40 fixed seeds at ss_cold. Every whole-circuit row (gain, cm, linearity, trim search)
simulates the extracted core (capacitance extraction of the drawn layout) with the other blocks as
schematics; signoff writes "on the schematic" because those blocks are not drawn. The table is
signoff's spec/table.md of that run.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole circuit at typical: averaged gain within 0.4% of 7 | at least 6.972, at most 7.028 | 6.9994 | V/V | tt | 6.9994 | 6.9994 | met on the schematic |
| Distinct units that close the feedback in one rotation of eight cycles | at least 8, at most 8 | 8 | units | tt | 8 | 8 | met on the schematic |
| Averaged gain within 0.4% of 7, every corner, with the core extracted | at least 6.972, at most 7.028 | 6.9774 | V/V | ff_hot | 6.9774 | 7.0009 | met on the schematic |
| Standard deviation of averaged gain over 40 mismatch runs at 1.62 V, slow, cold (relative) | at most 0.0005 |  |  |  |  |  | not measured |
| Input-referred offset after trim, magnitude, in every one of 40 mismatch runs | at most 1 |  | mV |  |  |  | not measured |
| Input-referred offset before trim, magnitude, reported | no limit |  | mV |  |  |  | not measured (stretch) |
| (Gmax - Gmin)/Gavr of offset-corrected averaged gain, Vx 2.5 to 25 mV | at most 0.1 | 0.073811 | % | ff_hot | 0.016869 | 0.073811 | met on the schematic |
| Gain change as the common mode steps 0 to 4.5 V in 0.5 V steps at Vx = 4.088 mV, core extracted | at most 0.05 | 0.075503 | % | ff_hot | 0.031234 | 0.075503 | missed on the schematic |
| Clock cycles from reset release to trim done | at most 48 | 13 | cycles | tt | 13 | 13 | met on the schematic |
| Total current from VDD and VDDH, averaged over one rotation | at most 0.45 | 0.16864 | mA | tt | 0.16864 | 0.16864 | met on the schematic |
| Trim span on each side of zero, OTA input-referred (printed once for each side) | at least 7.5 | 9.6169 | mV | ss_cold | 9.6169 | 10.08 | met on the schematic |
| Every one of the 31 trim steps near 0.5 mV: positive, and within a factor of two | at least 0.25, at most 1 | 0.65234 | mV | ff_hot | 0.61776 | 0.65234 | met on the schematic |
| OTA phase margin in each of its feedback configurations, with its real loads | at least 60 | 70.174 | deg | ff_hot | 70.174 | 91.964 | met on the schematic |
| Bias and OTA settled to 2% after the supplies ramp up from 0 V | at most 20 | 1.3336 | us | ss_cold | 0.90255 | 1.3336 | met on the schematic |
| Model's averaged gain against the transistors', magnitude of the difference | at most 0.1 |  | % |  |  |  | not measured |
| Failures of the controller's self-checking bench around the model | at most 0 |  | failures |  |  |  | not measured |
| Controller outputs that are unknown after reset | at most 0 |  | outputs |  |  |  | not measured |
| Worst setup slack of the routed controller, slow and fast, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack of the routed controller, slow and fast, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Violations left by the routed controller | at most 0 |  | violations |  |  |  | not measured |
| Input-referred noise over a 40 ms measurement: an estimate from .noise with sampled kT/C | at most 2 | 3.0899 | uV | ff_hot | 2.6441 | 3.0899 | missed on the schematic (stretch) |
| Non-linearity at most 0.05% | at most 0.05 | 0.073811 | % | ff_hot | 0.016869 | 0.073811 | missed on the schematic (stretch) |
| OUT offset after the trim with +6 mV and -6 mV put in series with the OTA input, magnitude (budget: one step, comparator, RST injection; second review case 2) | at most 1.5 | 1.9251 | mV | ff_hot vos=0.006 | 0.28017 | 1.9251 | missed on the schematic |
| Mean OUT offset after trim in the gain bench, magnitude, within the 1.5 mV budget (second review case 2) | at most 1.5 | 1.9726 | mV | ff_hot | 0.4836 | 1.9726 | missed on the schematic |
| Least gap between one switch opening and the next closing on a bottom plate, after the level shifters (R-1, R-10) | at least 50 | 153.68 | ns | ff_hot | 153.68 | 251.97 | met on the schematic |
| Change of the off RST switch's current as OUT - VG goes 0 to 175 mV, gate at VSS (R-6) | at most 0.7 | 0.017527 | pA | ff_hot | 6.82e-05 | 0.017527 | met on the schematic |
| Total leakage into VG, RST and TRM off, OUT 0.675 V, VG - VREF -1, 0 and +1 mV, magnitude (C-3: 0.25 mV at OUT over a half cycle) | at most 50 | 15.77 | pA | ff_hot | 0.013129 | 15.77 | met on the schematic |
| VG - VREF held by the clamp with 1 mA pushed into or out of VG (R-9) | at most 0.6 | 0.4678 | V | ff_hot | 0.26731 | 0.4678 | met on the schematic |

That run ended SIGNOFF FAIL, on rows that are now listed in signoff/pending with their figures:
cm_gain_change and trim_residual at ff_hot, trim_residual_gain at tt and ff_hot, and gain_sigma and
offset, for which one of the 40 samples (24) was refused by the measurement (a false solution at a
clock breakpoint). The model, logic and flow rows have no bench yet. The core's own configuration,
signoff/wilrot_core.toml, ended SIGNOFF PASS in its run of the same day (doc/layout.md).

## Commands

    make sim                               # the gain bench at the typical corner
    make sim CORNER=ss VDD=1.62 TEMP=-40   # at another condition (VDDH follows the corner)
    make mc SEEDS=40 VDD=1.62              # the gain bench's 40 fixed-seed mismatch samples, ss_cold
    make layout drc lvs pex                # the core's GDS (build/layout), its checks, its extraction
    make model                             # the real-number model against one transistor rotation, tt
    make model-records                     # the model's long records (build/model), doc/model.md
    make logic                             # the controller's self-checking bench and reset test
    make flow                              # the controller through the kit's OpenROAD flow
    make datasheet RUN=build/signoff/wilrot RUNNAME="..."   # doc/datasheet.md from a signoff run
    make test                              # measurement tests, build, signoff run, pending list

`make sim`, `make mc` and `make test` install the Python packages they import first, and the long
runs print "progress: cycle N" every 30 s. `make tables` and `make sizes` remake the gm/ID tables
(build/tables) and doc/sizes.md.

## Tools

ngspice 45 with XSPICE d_cosim and the Icarus shim (ivlng), Icarus Verilog 13, Magic, netgen and
KLayout (its Python module for the layout picture), Yosys and OpenROAD with the kit's stock flow in
$FLOW_HOME (the controller's flow), Python 3 with numpy, pytest, gdstk and matplotlib, the sky130A
kit under $PDK_ROOT, GNU make, and `signoff`, the project's sign-off tool, which
runs every bench at the locked corners and judges each figure against the specification's limits.
Its last line is the verdict: only SIGNOFF PASS is signed off; SIGNOFF OPEN means that all that failed
stands in signoff/pending.
