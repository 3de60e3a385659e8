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

This is a first cut: every block is transistors at schematic level, sized from gm/ID tables; nothing is
drawn yet. The list of what is not met or not built is signoff/pending, which CI prints.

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
| docs/interfaces.md, docs/review.md, docs/sizes.md | block contract, review table, generated size table |

## Results

Figures of the first cut, all from transistor-level schematics with estimated wire loads (nothing
is drawn or extracted yet), at the locked corners tt (1.8 V, 27 C, VDDH 5 V), ss_cold (1.62 V,
-40 C, 4.5 V, passives high) and ff_hot (1.98 V, 125 C, 5.5 V, passives low); mismatch rows over 40
fixed seeds at ss_cold. The table is signoff's spec/table.md of the run named below it; "met on
the schematic" means that the row's figure is within its limit on the schematic netlist.

RESULTS_TABLE

Rows not met and parts not built stand in signoff/pending with their reasons; docs/review.md holds
the review table with the block benches' figures (reset leakage, clamp, shifters, start-up in both
supply orders, comparator, phases).

## Commands

    make sim                               # the gain bench at the typical corner
    make sim CORNER=ss VDD=1.62 TEMP=-40   # at another condition (VDDH follows the corner)
    make test                              # measurement tests, build, signoff run, pending list

`make tables` and `make sizes` remake the gm/ID tables (build/tables) and docs/sizes.md.

## Tools

ngspice 45 with XSPICE d_cosim and the Icarus shim (ivlng), Icarus Verilog 13, Python 3 with numpy and
pytest, the sky130A kit under $PDK_ROOT, GNU make, and `signoff`, the project's sign-off tool, which
runs every bench at the locked corners and judges each figure against the specification's limits.
Its last line is the verdict: only SIGNOFF PASS is signed off; SIGNOFF OPEN means that all that failed
stands in signoff/pending.
