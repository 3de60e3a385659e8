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
| cells/wilrot.spice | top level (ports VDD VDDH VSS VINP VINN VREF OUT VALID CLK RST_N TRIM_LOAD TRIM_IN0..4 TRIM_OUT0..4 DONE), with 4 pF input reservoirs on VINP and VINN |
| cells/wilrot_bias.spice | self-biased reference with start-up |
| cells/wilrot_ota.spice | two-stage Miller OTA, pfet_01v8_lvt pair, 5-bit trim DAC |
| cells/wilrot_core.spice, wilrot_tg, wilrot_ls | capacitor array, 5 V switches, level shifters, VDD-presence lockout |
| cells/wilrot_reset.spice | RST and TRM switches, VG clamp, the VG-side wells on two followers of VREF |
| cells/wilrot_vrefbuf.spice | follower of VREF that biases the VG-side wells (VREFB, VREFN), inside the reset cell |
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

The tables below are signoff's spec/table.md of the run named under them, at the locked corners tt
(1.8 V, 27 C, VDDH 5 V), ss_cold (1.62 V, -40 C, 4.5 V, passives high) and ff_hot (1.98 V, 125 C,
5.5 V, passives low), with the mismatch rows over 40 fixed seeds at ss_cold. Every whole-circuit row
(gain, cm, linearity, trim search, the model's transistor rotation) simulates the extracted core
(capacitance extraction of the drawn layout) with the other blocks as schematics; signoff writes "on
the schematic" for them because those other blocks are not drawn, so read "extracted core" for the
gain and cm rows. doc/datasheet.md gives the same run as a datasheet, with its plots;
signoff/pending lists what is not met. `make readme-results` writes this part.

<!-- results: generated by scripts/readme_results.py; do not edit by hand -->

Run: .ci/run in a fresh clone of d13bd3b, 2026-12-27.

Configuration wilrot (its spec/table.md):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole circuit at typical: averaged gain within 0.4% of 7 | at least 6.972, at most 7.028 | 7.0003 | V/V | tt | 7.0003 | 7.0003 | met on the schematic |
| Distinct units that close the feedback in one rotation of eight cycles | at least 8, at most 8 | 8 | units | tt | 8 | 8 | met on the schematic |
| Averaged gain within 0.4% of 7, every corner, with the core extracted | at least 6.972, at most 7.028 | 6.9974 | V/V | ff_hot | 6.9974 | 7.0003 | met on the schematic |
| Standard deviation of averaged gain over 40 mismatch runs at 1.62 V, slow, cold (relative) | at most 0.0005 | 5.3682e-06 |  | ss_cold, sigma/mean of 40 samples | 5.3682e-06 | 5.3682e-06 | met on the schematic |
| Input-referred offset after trim, magnitude, in every one of 40 mismatch runs | at most 1 | 0.087102 | mV | ss_cold sample 37 | 0.00079454 | 0.087102 | met on the schematic |
| Input-referred offset before trim, magnitude, reported | no limit | 0.48971 | mV | ss_cold sample 1 | 0.014274 | 1.5001 | measured on the schematic (stretch) |
| (Gmax - Gmin)/Gavr of offset-corrected averaged gain, Vx 2.5 to 25 mV | at most 0.1 | 0.013078 | % | tt | 0.0036864 | 0.013078 | met on the schematic |
| Gain change as the common mode steps 0 to 4.5 V in 0.5 V steps at Vx = 4.088 mV, core extracted | at most 0.05 | 0.012409 | % | ff_hot | 0.001036 | 0.012409 | met on the schematic |
| Clock cycles from reset release to trim done | at most 48 | 9 | cycles | tt | 9 | 9 | met on the schematic |
| Total current from VDD and VDDH, averaged over one rotation | at most 0.45 | 0.17839 | mA | tt | 0.17839 | 0.17839 | met on the schematic |
| Trim span on each side of zero, OTA input-referred (printed once for each side) | at least 7.5 | 8.6931 | mV | ff_hot | 8.6931 | 11.466 | met on the schematic |
| Every one of the 31 trim steps near 0.5 mV: positive, and within a factor of two | at least 0.25, at most 1 | 0.65234 | mV | ff_hot | 0.61776 | 0.65234 | met on the schematic |
| OTA phase margin in each of its feedback configurations, with its real loads | at least 60 | 70.28 | deg | ff_hot | 70.28 | 91.987 | met on the schematic |
| Bias and OTA settled to 2% after the supplies ramp up from 0 V | at most 20 | 1.3336 | us | ss_cold | 0.90255 | 1.3336 | met on the schematic |
| Model's averaged gain against the transistors', magnitude of the difference | at most 0.1 | 0.0094085 | % | tt | 0.0094085 | 0.0094085 | met on the schematic |
| Failures of the controller's self-checking bench around the model | at most 0 | 0 | failures | tt | 0 | 0 | met |
| Controller outputs that are unknown after reset | at most 0 | 0 | outputs | tt | 0 | 0 | met |
| Worst setup slack of the routed controller, slow and fast, 5% derate | at least 0 | 47.17 | ns | tt | 47.17 | 47.17 | met |
| Worst hold slack of the routed controller, slow and fast, 5% derate | at least 0 | 0.1851 | ns | tt | 0.1851 | 0.1851 | met |
| Violations left by the routed controller | at most 0 | 0 | violations | tt | 0 | 0 | met |
| Input-referred noise over a 40 ms measurement: an estimate from .noise with sampled kT/C | at most 2 | 2.7779 | uV | tt | 2.6413 | 2.7779 | missed on the schematic (stretch) |
| Non-linearity at most 0.05% | at most 0.05 | 0.013078 | % | tt | 0.0036864 | 0.013078 | met on the schematic (stretch) |
| Phases bench: resets that fall where the bench means them (CLK high, CLK low, inside the open latch window), so that the rows below judge all three (E-2) | at least 3, at most 3 | 3 | cases | tt | 3 | 3 | met on the schematic |
| Phases bench: restarts after which the first OUT gate to close is not unit 0 (PTR0), after the level shifters (E-2) | at most 0 | 0 | restarts | tt | 0 | 0 | met on the schematic |
| Phases bench: unit gates (SP, SN, SO after the shifters) that close between a reset and the first latch window after its restart (E-2) | at most 0 | 0 | gates | tt | 0 | 0 | met on the schematic |
| Phases bench: RST or TRM closings between a reset and the first latch window after its restart (E-2) | at most 0 | 0 | closings | tt | 0 | 0 | met on the schematic |
| Phases bench: unit gates on for less than 1 us anywhere in the bench, resets and restarts included, after the level shifters (E-2) | at most 0 | 0 | pulses | tt | 0 | 0 | met on the schematic |
| Phases bench: the longest time from RST_N's fall until every unit gate (after the shifters), RST and TRM is below 10% of its supply, over the three resets (R-7, E-2) | at most 20 | 1.9852 | ns | ss_cold | 1.1989 | 1.9852 | met on the schematic |
| OUT offset after the trim with +6 mV and -6 mV put in series with the OTA input, magnitude (budget: one step, comparator, RST injection; second review case 2) | at most 1.5 | 0.25293 | mV | ff_hot vos=0.006 | 0.02657 | 0.25293 | met on the schematic |
| Mean OUT offset after trim in the gain bench, magnitude, within the 1.5 mV budget (second review case 2) | at most 1.5 | 0.21962 | mV | tt | 0.014885 | 0.21962 | met on the schematic |
| Least gap between one switch opening and the next closing on a bottom plate, after the level shifters, from cycle 0 (R-1, R-10) | at least 50 | 124.25 | ns | ff_hot | 124.25 | 248.06 | met on the schematic |
| Unit-switch gates on for less than 1 us anywhere in the gain bench (a latch in a false state, C-5), in every one of 40 mismatch runs | at most 0 | 0 | pulses | ss_cold sample 1 | 0 | 0 | met on the schematic |
| Unit-switch gates on for less than 1 us anywhere in the gain bench (a latch in a false state, C-5), at every corner | at most 0 | 0 | pulses | tt | 0 | 0 | met on the schematic |
| Least gap between one switch opening and the next closing on a bottom plate, from cycle 0, in every one of 40 mismatch runs (D-6) | at least 50 | 236.13 | ns | ss_cold sample 18 | 236.13 | 253.9 | met on the schematic |
| Gain change as the common mode steps 0 to 4.5 V in 0.5 V steps and on to CM = VDDH, at Vx = 4.088 mV, core extracted (D-2) | at most 0.05 | 0.041582 | % | ff_hot | 0.0021807 | 0.041582 | met on the schematic |
| Gain bench: largest \|VG - VREF\| at any solver point of the RUN cycles read, outside the break (CLK rise until the new SP and SO gates are above 90% of VDDH); the phi2 edges are read (D-2) | at most 250 | 123.46 | mV | ff_hot | 80.285 | 123.46 | met on the schematic |
| Cm bench: largest \|VG - VREF\| outside the break, as vg_excursion, worst over the common modes 0 V to VDDH (D-2) | at most 250 | 158.28 | mV | ff_hot | 96.784 | 158.28 | met on the schematic |
| Gain bench: largest \|charge into the VREF pin\| over one cycle from the run's start to the end of the first RUN cycle, reset, trim and entry into RUN (D-3, E-4; 1 uV on the rig's 100 nF) | at most 0.1 | 0.072746 | pC | tt | 0.069776 | 0.072746 | met on the schematic |
| Cm bench: largest \|charge into the VREF pin\| over one cycle up to the end of the first RUN cycle, worst over the common modes 0 V to VDDH (D-3, E-4) | at most 0.1 | 0.00046996 | pC | ff_hot | 0.00026375 | 0.00046996 | met on the schematic |
| Gain bench: net charge into the VREF pin a RUN cycle, over the zero and over the signal window, the larger magnitude (E-4) | at most 1 | 0.22385 | fC | ss_cold | 0.1354 | 0.22385 | met on the schematic |
| Cm bench: net charge into the VREF pin a RUN cycle, as vref_charge_run, worst over the common modes 0 V to VDDH (E-4) | at most 1 | 0.041892 | fC | ff_hot | 0.0044317 | 0.041892 | met on the schematic |
| Change of the off RST switch's current as OUT - VG goes 0 to 175 mV, gate at VSS (R-6) | at most 0.7 | 5.8634e-05 | pA | ss_cold | 0 | 5.8634e-05 | met on the schematic |
| Total leakage into VG, RST and TRM off, OUT 0.675 V, VG - VREF -1, 0 and +1 mV, magnitude (C-3: 0.25 mV at OUT over a half cycle) | at most 50 | 19.769 | pA | ff_hot | 0.015567 | 19.769 | met on the schematic |
| VG - VREF held by the clamp with 1 mA pushed into or out of VG (R-9) | at most 0.6 | 0.47033 | V | ff_hot | 0.26731 | 0.47033 | met on the schematic |
| Model's settling error of OUT at the sampling instant, single pole with the amplify load (budget: 1e-5 of the step) | at most 10 | 2.1406e-07 | ppm | tt | 2.1406e-07 | 2.1406e-07 | met on the schematic |
| Failures of the controller's self-checking bench on the routed netlist, kit cell models | at most 0 | 0 | failures | tt | 0 | 0 | met |
| Outputs of the routed controller that are unknown after reset, kit cell models | at most 0 | 0 | outputs | tt | 0 | 0 | met |

Configuration wilrot_core (its spec/table.md):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Charge gain of the drawn core averaged over one rotation, VG held at VREF: the gain row on the core alone, extracted | at least 6.972, at most 7.028 | 7.0002 | V/V | ff_hot | 7 | 7.0002 | met |
| Extracted OUT-VG capacitance outside the units: it adds to the feedback capacitor of every role (R-3) | at most 0.3 | 0 | fF | tt | 0 | 0 | met |
| Extracted net coupling onto VG of the GP, GPB, GN, GNB lines that switch at the CLK fall while VG floats, signed by their steps, worst of the eight roles (C-3: 0.55 mV at OUT) | at most 0.1 | 0 | fF | tt | 0 | 0 | met |
| Units whose OUT gate is on and input gates off through their own feedback cycle of the core bench (R-4) | at least 8 | 8 | units | tt | 8 | 8 | met |

<!-- results: end -->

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
    make readme-results RUNNAME="..."      # README's results tables from the last signoff run
    make test                              # measurement tests, build, signoff run, pending list

`make sim`, `make mc`, `make model` and `make model-records` first install the Python packages they
import and build what they simulate (the core's GDS, drawn again only when layout/wilrot_core.py
changes, and the controller's image), so they run from a fresh clone; `make test` does the same. While
they run they print their progress every 30 s: "progress: cycle N" from the gain bench, and from the
model's targets the runs started so far (with the transistor rotation's cycle) and the model's runs
done. `make tables` and `make sizes` remake the gm/ID tables
(build/tables) and doc/sizes.md.

## Tools

ngspice 45 with XSPICE d_cosim and the Icarus shim (ivlng), Icarus Verilog 13, Magic, netgen and
KLayout (its Python module for the layout picture), Yosys and OpenROAD with the kit's stock flow in
$FLOW_HOME (the controller's flow), Python 3 with numpy, pytest, gdstk and matplotlib, the sky130A
kit under $PDK_ROOT, GNU make, and `signoff`, the project's sign-off tool, which
runs every bench at the locked corners and judges each figure against the specification's limits.
Its last line is the verdict: only SIGNOFF PASS is signed off; SIGNOFF OPEN means that all that failed
stands in signoff/pending.
