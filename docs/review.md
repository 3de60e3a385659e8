# Wilrot review table

Each finding of the design review of the plan (R-1 to R-15) and of the second review (cases 1 to 3),
with the test or run that answers it, its result and the run that made it. All results here are from
the schematic (transistors with estimated wire loads; nothing is drawn or extracted yet), run with
`signoff sim signoff/wilrot.toml BENCH --corner C --samples 0` unless another run is named.
"Whole circuit" means benches/gain.sp (or linearity, cm, trim_search) with every analog block as
transistors and the controller in Icarus through d_cosim. Runs of 2026-12-22, first cut.

## Design review of the plan (shared/design-review.md)

| # | finding | test or run | result | run |
|---|---|---|---|---|
| R-1 | PTR reaching the gating while phi2 is still enabled | phases block latches PTR, MODE, TPH only in the break (window 8 ns after the enables fall, closing at C2); the gain bench's gap_min_ns, the least gap on any bottom plate between one switch opening and another closing, read after the level shifters (10% of VDDH), row break_before_make >= 50 ns | gap_min_ns 164 ns tt, 229 ns ss_cold, 146 ns ff_hot (row break_before_make met; from the first zero cycle after trim to the run's end) | gain, whole circuit |
| R-2 | VALID falling after the feedback switch opens | VALID now rises with phi2 and falls at CLK rise at logic level (second review, case 1); the measurement code fails a run unless, at every sampling instant, exactly one OUT switch is on with its unit's input switches off | every sample of every whole-circuit run passed that check (24 a gain run) | gain, linearity, cm, whole circuit |
| R-3 | OUT-VG coupling outside the units | schematic estimate in cells/wilrot_core.spice: under 0.1 fF; the extracted OUT-VG capacitance as a figure of the core | estimate only; the extracted figure comes with the layout (second part of the plan) | not run |
| R-4 | feedback_units read from OUT or PTR | feedback_units counted from the SO, SP, SN gates after the shifters; Vout_j pairs made by that index; tests/test_measure.py freezes one unit's OUT gate and the window fails | 8 units at tt, ss_cold and ff_hot; in 2 of the 40 mismatch samples at ss_cold one cycle showed the next unit's OUT switch on at the sampling instant and the run was refused (signoff/pending); the planted whole-circuit fault (one shifter frozen) is not planted yet | gain, whole circuit; pytest |
| R-5 | stale trim decisions, comparator clocked at the wrong edge | controller: two cycles a bit, RST on then RST off / TRM on; CMPCLK in CLK low of the bit's second cycle; trim_search bench with +6 and -6 mV in series with the OTA input (second review, case 2); offset after trim over 40 samples in CI (row offset) | with +6 / -6 mV planted the search ends at codes 24 / 5 (tt), 25 / 5 (ss_cold), 22 / 4 (ff_hot); OUT offset after trim 0.57 / 0.70 mV tt, 0.30 / 0.10 mV ss_cold, 6.10 / 5.79 mV ff_hot (ff_hot: leakage into VG, listed in signoff/pending); gain bench, input-referred offset after trim 0.136 mV tt, 0.016 mV ss_cold, 0.848 mV ff_hot; over the 40 samples at ss_cold at most 0.117 mV (row offset met) | gain, trim_search, whole circuit |
| R-6 | Vx-dependent leakage of the off RST switch | reset_leak bench: change of the off RST current as OUT - VG goes 0 to 175 mV, gate at VSS; row rst_leakage <= 0.7 pA | 2.8e-5 pA tt, 3.5e-5 pA ss_cold, 4.2e-4 pA ff_hot | reset_leak |
| R-7 | asynchronous reset during phi2 at high common mode | OFF opens every switch at once through the live mode gate in the phases block; the gain bench asserts RST_N in phi1 of cycle 12 at CM 2.5 V | the runs at CM = VDDH, mid-phi1 and mid-phi2, with peak OUT and input current, are not made yet (signoff/pending, review_runs) | gain (CM 2.5 V only) |
| R-8 | shifters coming up on with VDDH first | VDDH-domain VDD-presence detector drives every shifter's OFF; core_startup bench, both supply orders, ramps 1 us and 1 ms, enables low and high | switch gates peak at 0.26 V tt, 0.33 V ss_cold, 0.15 V ff_hot while VDD < 1.0 V; OFF releases at VDD 1.18 to 1.34 V; peak OUT deviation under 0.8 mV | core_startup |
| R-9 | overload pushing VG onto the input gate | back-to-back nfet clamp VG-VREF; reset_leak prints the clamp voltage at +-1 mA (row vg_clamp <= 0.6 V) | 0.97 V tt, 1.01 V ss_cold, 0.93 V ff_hot: not met, listed in signoff/pending; the whole-circuit overload run (Vx = +-VDDH, CM step) is not made yet | reset_leak |
| R-10 | shifters slow at VDD 1.62 V, VDDH 5.5 V | core_switch at the crossing ss, -40 C, VDD 1.62 V, VDDH 5.5 V (--corner ss_cold --at vddh=5.5) | shifter delays 2.37 ns rise, 1.48 ns fall at the crossing (2.41 / 1.42 at ss_cold); the whole-circuit gap at the crossing is not run yet (signoff/pending, corners_closed) | core_switch |
| R-11 | CI cost and numerical tolerance | CPU seconds a whole-circuit cycle; CI time; gain bench rerun at ten times tighter tolerance (reltol 1e-5, chgtol 1e-18) | CPU: 288 s for the 42 cycles of the first gain deck at tt, 6.9 s a cycle, with trtol 7 and the machine nearly idle; with xtrtol 3 (as signed off) a gain run of 42 cycles took 9 to 10.5 minutes of wall time among eight at once, about 14 s a cycle. CI: the whole of .ci/run in a fresh clone took 94 minutes of wall time on 8 cores (696 CPU minutes), against the 30 aimed at; the 43 gain runs (40 of them mismatch samples) are most of it. Tighter rerun of that first gain deck at tt (same netlist, xtrtol 7): gain 7.002264 against 7.002303, a change of 0.0006%, under a tenth of the gain row (0.04%) and of the sigma row (0.005%); offset after trim 0.1329 against 0.1335 mV; 68.7 CPU minutes against 4.8 | gain tt (build/work runs, 2026-12-22); .ci/run |
| R-12 | trim step shrinking as kT/q | trim unit current = copy of IB plus VGS/RT; trim bench, rows trim_range and trim_step | steps 0.623-0.628 mV tt, 0.618-0.626 ss_cold, 0.647-0.652 ff_hot; span 9.6 to 10.1 mV each side | trim |
| R-13 | phase margin in the reset loop | loop bench in reset, amplify and trim hold, row stability >= 60 deg; gm2 1.3 mS, RST 175 to 205 ohm | 73.9 / 91.8 / 89.6 deg tt, 76.8 / 91.6 / 91.8 ss_cold, 69.1 / 91.8 / 85.0 ff_hot; the loads are kit capacitors and resistors standing for the reset cell, core and comparator, not those cells | loop |
| R-14 | noise frozen on VG at RST opening left out | noise bench: .noise in phi1 (v(in) - v(VG), weight 1) and phi2 (OUT / 7), summed, over sqrt(4000) | 2.43 uV at tt (one sample: 153 uV in phi1, 5.1 uV in phi2): stretch row noise (2 uV) not met; the estimate adds the OTA's low-frequency noise in both phases as if independent, while OUT' = 8 VG' - 7 VG0 passes it only once, so it reads high | noise tt |
| R-15 | offset before trim with nothing to measure | leading rotation at code 16 by TRIM_LOAD in the gain deck; offset_before_mv printed in every run (stretch row offset_before_trim over 40 samples) | offset_before_mv (code 16) 0.224 mV tt, 0.101 mV ss_cold, 0.564 mV ff_hot; up to 1.53 mV over the 40 samples at ss_cold | gain, whole circuit |

## Second review (cases found by reading the plan)

| case | finding | what was done | result | run |
|---|---|---|---|---|
| 1 | VALID cannot mark settled output at every corner, and no bench sampled on it | VALID rises with phi2 (when the SN close) and falls at CLK rise at logic level; the SN and SO enables fall at least 20 ns after it (the D1 delay); every whole-circuit bench samples OUT at VALID's fall, at every corner | VALID fall to the first SN/SO enable fall: 54.9 ns tt, 85.7 ns ss_cold, 46.3 ns ff_hot (phases bench); every whole-circuit sample had its feedback switch on | phases; gain |
| 2 | the offset row passes with a trim that does nothing | row trim_residual: trim_search bench with +6 and -6 mV in series with the OTA's input at every corner, mean OUT offset after trim <= 1.5 mV; row trim_residual_gain: the gain bench's mean OUT offset after trim <= 1.5 mV | the new rows found a real fault: the trim converged to wrong codes at ss_cold and ff_hot (OUT offset 3.6 and 7.2 mV after trim), fixed in wilrot_phases (notes/failures.md); now as R-5 above: met at tt and ss_cold, missed at ff_hot by leakage into VG (5.8 to 6.1 mV, listed) | trim_search, gain |
| 3 | the cm bench lacked the zero readings its gain needs | at each common mode: 2 recovery cycles, 8 cycles at Vx = 0 and 8 at 4.088 mV, paired by the unit read from the gates | gain_change_pct 0.028% tt, 0.032% ss_cold, 0.111% ff_hot (gain rising from 6.9995 at 0.5 V to 7.0072 at 4.5 V): met at tt and ss_cold, missed at ff_hot (signoff/pending) | cm, whole circuit |
