Design review table
===================

Every finding against Wilrot, in one table a review: the design review of the plan (R-1 to R-15),
the second review (cases 1 to 3) and the review of the first cut (C-1 to C-6). Each row gives the
failing case, its severity, the fix, the test or run that shows the fix, the result and the run that
made it. "Whole circuit" means a deck of benches/ (gain, linearity, cm, trim_search) with every analog
block as transistors and the controller in Icarus through d_cosim. A run named "gain tt" is
``signoff sim signoff/wilrot.toml gain --corner tt --samples 0``; "CI" is the closing ``.ci/run`` of
the issue, whose figures signoff prints in build/signoff/wilrot/spec/table.md. "Schematic" and
"extracted" say which core netlist a figure comes from.

Severity: *serious* fails or would fail a binding row, or harms the part; *moderate* makes a figure
untrustworthy without failing a row yet; *minor* costs time or leaves a figure unmeasured.

.. |open| replace:: open, listed in signoff/pending

Design review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 22 6 22 22 23

   * - #
     - failing case
     - severity
     - fix
     - test or run
     - result (run)
   * - R-1
     - PTR reaches the gating within 0.3 ns of the CLK edge that ends phi2, while phi2 is still
       enabled: the next feedback unit closes on OUT with SN still on.
     - serious
     - The phases block latches PTR, MODE and TPH only in the break, in a window that opens about
       8 ns after every enable has fallen and closes at C2.
     - Row break_before_make: gap_min_ns, the least gap on any bottom plate between one switch
       opening and another closing, read after the level shifters (10% of VDDH), at least 50 ns.
     - See the results table of the README (CI).
   * - R-2
     - VALID taken as a delayed phi2 falls after the feedback switch opens; OUT moves about 4 mV in
       20 ns against a 28.6 mV signal.
     - serious
     - VALID rises with phi2 and falls at the CLK rise at logic level, before any enable moves.
     - The measurement (measure/wilrot.py) refuses a run unless, at every sampling instant, exactly
       one OUT switch is on with its unit's input switches off, and (C-5) VALID falls after CLK's
       10% crossing and within 20 ns of its 50% crossing. tests/test_measure.py plants each case.
     - Every accepted sample of the whole-circuit runs had its feedback switch on (CI).
   * - R-3
     - OUT-VG coupling outside the units is a feedback capacitor that the rotation does not cancel:
       -0.1% of gain a fF.
     - serious
     - OUT runs behind a VSS shield, away from the top-plate routing (layout/wilrot_core.py).
     - The extracted OUT-VG capacitance outside the units, a figure of the core's configuration
       signoff/wilrot_core.toml, at most 0.3 fF; the layout fault leaves the shield out.
     - doc/layout.md gives the figure and its run.
   * - R-4
     - feedback_units read from OUT or PTR passes a gating or shifter fault that never rotates.
     - serious
     - feedback_units counted from the SO, SP and SN gates after the shifters; each unit's signal
       reading is paired with its own zero reading by that index.
     - Row rotation (8 units, every corner); tests/test_measure.py freezes one unit's OUT gate and
       the count fails; the planted fault of a frozen shifter: |open| unless doc/layout.md names it.
     - 8 units at every corner (CI).
   * - R-5
     - TRIM without a reset each bit: the MSB decision rails OUT and later bits repeat a stale
       decision; a comparator clocked at CLK rise reads the previous decision.
     - serious
     - Two cycles a bit (RST on, then RST off with TRM on), CMPCLK in CLK low of the bit's second
       cycle.
     - trim_search bench with +6 mV and -6 mV in series with the OTA input at every corner (row
       trim_residual); offset after trim over 40 mismatch samples (row offset).
     - Codes 24 / 5 (tt), 25 / 5 (ss_cold), 22 / 4 (ff_hot) on the first cut; rows in the README
       (CI).
   * - R-6
     - Leakage of the off RST switch that follows OUT - VG = 7 Vx is a gain and linearity error.
     - serious
     - RST's gate at VSS (Vgs = -0.5 V), L = 0.5 um.
     - reset_leak bench, row rst_leakage at most 0.7 pA.
     - README (CI).
   * - R-7
     - An asynchronous reset during phi2 at CM 4.5 to 5.5 V sends units to VINP while N5 opens:
       about 3 mA into OUT.
     - serious
     - Reset forces OFF, which opens every switch at once through the live-mode gate of the phases
       block; TRIM is entered on a clock edge.
     - benches/r7_reset.sp: reset asserted in mid-phi1 and mid-phi2 at CM = VDDH, peak OUT and
       input current.
     - See "Review runs" below.
   * - R-8
     - VDDH up first with VDD = 0: a shifter may come up on and join VINP to OUT.
     - serious
     - A VDDH-domain VDD-presence detector holds every switch open.
     - core_startup bench: both supply orders, ramps of 1 us and 1 ms.
     - Switch gates peak at 0.26 V tt, 0.33 V ss_cold, 0.15 V ff_hot while VDD < 1.0 V; OFF
       releases at VDD 1.18 to 1.34 V (core_startup, schematic, first cut).
   * - R-9
     - An over-range input or a fast CM step in phi2 moves VG by up to 4 V, onto the input gate.
     - serious
     - A clamp between VG and a low-impedance return (cells/wilrot_reset.spice).
     - reset_leak bench, row vg_clamp (at most 0.6 V at 1 mA); benches/r9_overload.sp: Vx = +-VDDH
       and a 0 to 4.5 V CM step.
     - README (CI) and "Review runs" below.
   * - R-10
     - Shifters slow at VDD 1.62 V with VDDH 5.5 V eat the break-before-make gap.
     - serious
     - Shifters sized at that crossing.
     - core_switch and the whole gain bench at the crossing ss, -40 C, VDD 1.62 V, VDDH 5.5 V.
     - See "Crossings" below.
   * - R-11
     - CI cost of about 3,400 whole-circuit cycles, and a tolerance for 0.002% accuracy.
     - serious
     - Two cycles a trim bit, short benches for faults, KLU, the numerical settings of
       signoff/wilrot.toml; the budget table doc/ci_budget.md.
     - The gain bench rerun at ten times tighter tolerance; CI's CPU total.
     - Tighter rerun (reltol 1e-5, chgtol 1e-18, first-cut deck, tt): gain 7.002264 against
       7.002303, 0.0006%, under a tenth of the gain and sigma rows (first cut). CI time: see
       doc/ci_budget.md.
   * - R-12
     - A trim step that tracks kT/q shrinks to 0.39 mV at -40 C and the span fails.
     - serious
     - Trim unit current = a copy of IB plus VGS/RT.
     - trim bench, rows trim_range and trim_step.
     - README (CI).
   * - R-13
     - Phase margin sized against the amplify load alone; RST at 1 kohm costs about 13 degrees.
     - serious
     - gm2 1.3 mS, RST at most 300 ohm, the three loads named.
     - loop bench in reset, amplify and trim hold, locked row stability at least 60 degrees; since
       C-4 with the real cells as loads.
     - README (CI).
   * - R-14
     - The noise estimate left out the noise frozen on VG at RST opening.
     - serious
     - .noise in both phases, weights 1 and 8/7, plus kT/C, over sqrt(4000).
     - noise bench, stretch row noise.
     - README (CI); the estimate adds the OTA's low-frequency noise of both phases as if
       independent, so it reads high.
   * - R-15
     - offset_before_mv had nothing to measure.
     - minor
     - A leading RUN cycle at code 16 by TRIM_LOAD in the gain deck (since C-6 one cycle).
     - Stretch row offset_before_trim over 40 samples.
     - README (CI).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 22 6 22 22 23

   * - #
     - failing case
     - severity
     - fix
     - test or run
     - result (run)
   * - 1
     - VALID placed by starved delays cannot mark settled output at every corner, and no bench
       sampled on it.
     - serious
     - VALID rises with phi2 and falls at the CLK rise at logic level; the SN and SO enables fall at
       least 20 ns later (D1).
     - phases bench: VALID fall to the first enable fall; every whole-circuit bench samples OUT at
       VALID's fall.
     - phases bench at three corners (README, CI).
   * - 2
     - The offset row passes with a trim that does nothing: no corner without mismatch meets a real
       offset.
     - serious
     - Rows trim_residual (trim_search with +-6 mV planted) and trim_residual_gain (the gain bench's
       OUT offset after trim), each at most 1.5 mV.
     - trim_search and gain at every corner.
     - The rows found a fault of the first cut: the trim converged to wrong codes at ss_cold and
       ff_hot (notes/failures.md); leakage into VG at ff_hot is C-3.
   * - 3
     - The cm bench lacked the zero readings that its gain needs.
     - moderate
     - At each common mode: recovery cycles, 8 cycles at Vx = 0 and 8 at 4.088 mV, paired by the
       unit read from the gates.
     - cm bench (benches/cm_sweep.py) at every corner.
     - README (CI).

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 22 6 22 22 23

   * - #
     - failing case
     - severity
     - fix
     - test or run
     - result (run)
   * - C-1
     - VG floats with the OTA open loop in every break: RST closed only at C2, after SO and SN
       opened at C1; OUT slewed to 1.24 V and RST dumped it onto VG (+0.63 V at ff_hot); the clamp
       pushed about 0.9 pC a cycle into VREF, a slow offset drift that the paired gain turned into
       the cm row's miss.
     - serious
     - See "C-1" below.
     - The gain bench prints break_vg_mv and break_out_mv (largest VG - VREF and OUT - VREF in the
       1.5 us after every CLK rise of the zero and signal rotations) and vref_charge_pc (the
       largest charge into the VREF pin in one cycle); the rig gives VREF as 0.5 V behind 1 kohm
       with 100 nF.
     - See "C-1" below.
   * - C-2
     - Every Vx step landed on a sampling instant: the last Vx = 0 sample read 66 to 71 uV off
       and every gain about 0.03% high.
     - serious
     - Every input step of gain.sp, cm.sp and linearity.sp now sits in mid-phi1 (2.5 us after a
       CLK rise), and each deck says so.
     - The decks (benches/gain.sp 253.5 us, cm.sp 43.5 and 143.5 us, linearity.sp 123.5 to
       523.5 us); the measurement refuses a sample whose gates crossed VDDH/2 in the microsecond
       before it.
     - Done in the decks; figures in the README (CI).
   * - C-3
     - Offset that the open-loop trim cannot see: coupling onto VG from gate lines that switch
       while VG floats, and junction leakage into VG (about 1.5 nA at ff_hot, 5.9 mV at OUT).
     - serious
     - See "C-3" below.
     - Budget lines: leakage into VG at ff_hot at most 50 pA; extracted gate-line coupling onto VG
       at most 0.1 fF (doc/layout.md); rows trim_residual and trim_residual_gain.
     - See "C-3" below.
   * - C-4
     - Stand-ins where the specification wants real loads: the loop bench's resistors and
       capacitors, the phases bench's 15 fF, kit standard cells with zero junction areas.
     - moderate
     - See "C-4" below.
     - loop and phases benches at three corners.
     - See "C-4" below.
   * - C-5
     - Two mismatch samples refused: a false Newton solution of a latch loop at a clock breakpoint
       (sample 3 of 40 at ss_cold, the CLK rise that ends cycle 30); a false state could also pass
       unseen.
     - serious
     - See "C-5" below.
     - The measurement refuses a sampling instant that comes before its cause (VALID falling
       before CLK's 10% crossing or more than 20 ns after its 50% crossing) and gates that crossed
       VDDH/2 in the microsecond before it (tests/test_measure.py); all 40 samples in CI.
     - See "C-5" below.
   * - C-6
     - 14 of the 40 cycles of each gain run served only offset_before_trim.
     - minor
     - The gain deck reads the offset before trim in phi1 of the trim's first cycle, where the OTA
       sits in unity feedback through RST at code 16 (before: one RUN cycle at code 16, a reset,
       then the trim): 29 cycles in all (2026-12-24, third session; was 33).
     - gain bench, stretch row offset_before_trim over 40 samples.
     - README (CI); cost in doc/ci_budget.md.

C-1: the loop through the break
-------------------------------

Fix, first half (cells/wilrot_phases.spice): in RUN, RST closes with the SN and SO enables' fall at
C1, within 0.4 ns, after VALID's fall; the new SP and SO still close only after D2, so every
bottom-plate gap stays (row break_before_make). The OTA's loop is never open in the break. Fix,
second half (cells/wilrot_reset.spice): see "C-3 and R-9" below.

Whole-circuit gain bench, schematic core and the reset cell of the first cut, phases block before
and after (runs build/phases_h/g0_* and g5_* / g3_ff of 2026-12-23, not kept):

.. list-table::
   :header-rows: 1

   * - corner
     - break_vg_mv
     - break_out_mv
     - vref_charge_pc
     - gain_avg
     - gap_min_ns
   * - tt
     - 469 to 159
     - 480 to 150
     - 0.058 to 0.046
     - 6.9993 to 6.9994
     - 164 to 174
   * - ss_cold
     - 499 to 112
     - 488 to 156
     - 0.064 to 0.019
     - 7.0008 to 7.0010
     - 229 to 251
   * - ff_hot
     - 460 to 190
     - 471 to 150
     - 0.424 to 0.138
     - 7.0000 to 6.9993
     - 146 to 153

At ff_hot the first cut pumped a steady +0.35 to +0.42 pC a cycle into VREF; the new block stays
within +-0.04 pC in steady cycles, and the 0.138 pC came from the cycle that leaves TRIM, which the
final block also fixes (TRM opens at the CLK rise, RST takes over 0.3 ns later). What is left of
break_out_mv, about 150 mV, is the kick of the new feedback unit's bottom plate stepping from VINN
to OUT, which the closed loop takes back. The figures of the closing CI, with the extracted core,
are in the README.

Mismatch: make mc
-----------------

``make mc SEEDS=40 VDD=1.62`` on 2026-12-23 evening (run build/mc: the gain bench at ss_cold, 40
fixed-seed mismatch samples, extracted core, schematic blocks, the cells as committed then): every
sample accepted (17 samples a run checked), gain_avg 7.0003 to 7.0006, gain_sigma (sigma/mean)
1.05e-5 (limit 5e-4), offset after trim 0.0067 to 0.142 mV input-referred (limit 1 mV, worst
sample 28), offset before trim 0.006 to 1.41 mV (sigma 0.31 mV), trim_cycles 13, OUT offset after
trim 0.047 to 0.996 mV. These are the seeds that signoff draws for rows gain_sigma, offset and
offset_before_trim, so CI reruns the same samples.

One sample shows a gap that no row judges: in sample 22 unit 3's SN gate closes 1.1 ns after its
OUT gate opens, at the CLK rise that ends cycle 21 (a 10 ns pulse, ending with every SN gate's fall
at 87 ns after the rise). Row break_before_make reads the corners, not the samples, and the other 39
samples' least gap is 242 to 263 ns. A rerun of sample 22 alone to 213 us with the phases block's
nodes saved (build/lead/s22) shows why: unit 3's PTR latch output falls in one 1.4 ns step that
follows a 41 ns step, while the latch is closed (GD low) and C1 has not yet risen, 71 ns after PTR3
fell. Nothing drives it: it is a false Newton state of the latch, the kind of C-5. Not fixed yet;
see signoff/pending (gap_sample22).

C-3 and R-9: leakage into VG and the clamp
-------------------------------------------

Fix (cells/wilrot_reset.spice, doc/blocks.md): every diffusion on VG sits in a well at VREF (an
isolated p-well in a deep n-well for RST, its dummy, TRM and the clamp's nfet; an n-well at VREF for
the clamp's pfet), so its junction sees the offset only; the back-to-back clamp is replaced by an
active window clamp that drives an nfet from VDD and a pfet to VSS, so its charge never reaches the
VREF pin (the second half of C-1). The gate-line coupling onto VG is a figure of the drawn core
(doc/layout.md, row gate_vg_coupling of signoff/wilrot_core.toml, at most 0.1 fF).

reset_leak bench, schematic (runs build/reset_h/final3 of 2026-12-23, not kept; the closing CI
reruns every row):

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
     - limit
   * - leakage into VG, vg_leak_pa (row vg_leakage)
     - 0.015 pA
     - 0.013 pA
     - 15.8 pA
     - at most 50 pA (first cut: about 1.5 nA at ff_hot)
   * - clamp_v at 1 mA (row vg_clamp, R-9)
     - 0.267 V
     - 0.320 V
     - 0.468 V
     - at most 0.6 V (first cut: 0.93 to 1.01 V)
   * - RST on-resistance (R-13)
     - 150 ohm
     - 159 ohm
     - 171 ohm
     - at most 300 ohm
   * - off RST current change, i_leak_pa (row rst_leakage, R-6)
     - 1.0e-4 pA
     - 6.8e-5 pA
     - 0.0175 pA
     - at most 0.7 pA
   * - the clamp's supply current
     - 8.1 uA
     - 4.5 uA
     - 13.5 uA
     -

vg_clamp was met at the third recorded attempt (first: back-to-back nfets, 0.93 to 1.01 V; second:
L = 0.15, 1.3 nA of leakage; third: the active clamp). Open (signoff/pending): the kit's
p-well/deep-n-well diode is not in the schematic, because its model gives false currents in
ngspice 45; the parasitic npn of RST's OUT-side diffusion is not modelled; the clamp's low side
conducts by -0.2 V at ss_cold.

C-4: real loads
---------------

- loop bench: four copies of bias and OTA, each with the real reset cell, core and comparator, the
  enables tied to reset, amplify, trim and hold. Phase margins (reset / amplify / trim / hold, run
  build/reset_h/final3, schematic): tt 75.4 / 92.0 / 74.7 / 89.4 degrees, ss_cold 78.0 / 91.8 /
  77.1 / 91.7, ff_hot 70.6 / 91.9 / 70.2 / 84.8; locked row stability at least 60.
- phases bench: every output loaded by a real level shifter as in the core, RST and TRM by a real
  reset cell, CMPCLK by a real comparator; gaps read after the shifters at 10% of VDDH.
- Kit standard cells: the phases block has none left (own gates with junction areas); the 17
  controller buffers and the comparator's inverters and NOR are the kit's layout extracted
  (``parasitics = "c"`` in signoff/wilrot.toml), which gives them their junctions and wiring.

C-5: the false latch state
--------------------------

Cause, found with the phases bench at ff_hot (gap_min_ns 0.03 ns with a first lean block, the same
with Sparse, gear and trtol 1): a Newton iterate carried a glitch from D1's switching follower
through C1 into the latch window's gates, which opened the latch within that iterate, and the latch
converged in its other stable state. Fix (cells/wilrot_phases.spice): the window also waits for D2's
first ramp, a node on 280 fF fed by 1.8 uA that no iterate can move by more than a few mV a ns.
No numerical setting was loosened: xtrtol stays 3, reltol 1e-4 (doc/ci_budget.md shows what the
looser settings did to the gain). Samples 3 and 27 of 40 at ss_cold, rerun alone (their seeds in
signoff's own sample decks, run with ngspice in build/phases_h, not kept): gain 7.0009 both, offset
after trim 0.088 and 0.066 mV, all 17 samples accepted, no gate crossing in the microsecond before
or 20 ns after any CLK edge but the intended SP opening on leaving TRIM. In the closing CI 39 of the
40 samples were clean; sample 24 was refused by the measurement: at the CLK rise that ends cycle 30,
VALID, seven SN gates and SO5 cross 1.8 ns before CLK reaches 0.8 V and come back 2 ns later, a
false solution at the clock breakpoint in the enable path rather than in a latch; the other 39 gave
sigma/mean 1.6e-5 and at most 0.168 mV.

Third attempt, a bounded step ahead of each edge (benches/rig.inc): the step onto the clock ramp's
breakpoint had been 863 ns long. A pulse source into 1 Mohm, tied to nothing else, now puts a
breakpoint 20 ns ahead of every CLK edge. Sample 24's own deck from the closing CI of issue 6, run
with ngspice twice (build/lead/s24_base and s24_bp, schematic blocks with the extracted core, the
cells of that run): without the breakpoint the measurement refuses cycle 30 as before; with it the
sample gives gain 7.00019 and 0.062 mV after trim, all 17 samples accepted, for 29,745 against
30,622 time points. The closing CI of issue 7 runs all 40 samples with it.

A seed of the same kind, found and removed on 2026-12-24 with the one-stage delays of the phases
block (doc/ci_budget.md): the phases bench at ff_hot read gap_min_ns 0.09, the new feedback unit's
gates rising again at D1 at every move of the pointer, because a closed PTR latch had flipped in
the 3 ns step onto C1. The step bounded to 1 ns kept the latch at 1 mV, so it was a Newton state,
and its seed was real: the window NOR had C1S's pfet on top of its stack, and when WEN and GA fell
at C1 the charge of the two upper nodes lifted the window node by 0.19 V. C1S's pfet now sits next
to the window node, which then stays at 0 V; the phases bench reads gap_min_ns 152, 247 and 124 at
tt, ss_cold and ff_hot (build/lead/ph5_*, notes/failures.md). In the closing CI of 2026-12-24
sample 22 is clean, but sample 35 shows the PTR latches of six units flipping together while closed,
67 ns after the CLK rise that ends cycle 29, with only D1's ramp moving (SO gates on for 28.5 ns,
gain 7.0019, still accepted, since nothing moves in the microsecond before the sample): the false
state has no single seed.

Fourth attempt, storage that a step cannot flip (2026-12-24, second session). Sample 35's deck from
that CI, rerun with ngspice (build/lead/s35), repeats the flip to the nanosecond; with the phases
nodes saved, latch 0 goes from Q = 0, QB = 1.62 V to Q = 1.57 V, QB = 0.05 V in one 2.4 ns step
after an 18.5 ns step, with its clocks, its input and VDD still: the solver's alone. Both states of
a closed latch solve a long step, and a QB of a few fF moves too little charge for the step control
to refuse the step. Each latch now carries 30 fF (MIM) on QB; with 10 fF on both nodes the sample
still flipped in another cycle. Runs with the committed cells (schematic blocks, extracted core):
sample 35 clean (gain 7.00053, gap 245 ns, no gate pulse under 1 us, 1.8% more time points); the
gain bench at tt, ss_cold and ff_hot unchanged (6.9993, 7.0005, 6.9996; gaps 152, 248, 124 ns); the
phases bench unchanged; a new draw of 24 mismatch samples at ss_cold (``signoff sim
signoff/wilrot.toml gain --corner ss_cold --samples 24 --seed 2``, in a work copy of the committed
cells, not kept) had no gate pulse under 1 us in any sample, gain sigma/mean 1.05e-5, offset after
trim at most 0.168 mV. A row now reads every mismatch run for such states: false_gate_pulses
(gain.short_pulses, the times a unit switch's gate is on for less than 1 us, at most 0 in each of
the 40 samples); the measurement already refuses a sample whose gates move in the microsecond
before it. The closing run of that evening (fresh clone of 4007960, after the reset cell's diode
construct was taken back) read 1 for that row: sample 11 at ss_cold has SO7 on for 22.4 ns, 75 ns
after a CLK rise. The false state is rarer (one latch, one sample) but not gone; the row stays
open in signoff/pending.

Fifth attempt (2026-12-24, fourth session): a pacer in the whole-circuit rig bounded the step to
about 5 ns for 150 ns after each CLK edge, and the 30 fF came out. The closing run of 4d130e5 still
had sample 19 at ss_cold with seven SO gates on for 5.1 to 5.3 ns, 87 ns after a CLK rise: a
0.72 ns retry after the pacer's 5.3 ns steps (review case E-1 below).

Sixth attempt (2026-12-25): a latch whose flipped state solves no short step. The hold inverter's
data devices are long (a pfet 0.42/15 and two nfets 0.42/15 in series: 1.1 and 1.8 uA at ff_hot),
and QB carries 150 fF of MIM, so a closed QB slews at most 12 mV a ns and needs a step of about
75 ns to cross its threshold; the pacer came out. Runs in review case E-1: sample 19's deck clean, the three corners
and two 40-sample draws at ss_cold (CI's seeds and seed 3) with no gate pulse under 1 us and gaps of
at least 231 ns; false_gate_pulses and break_before_make_samples left signoff/pending.

The reset cell, third cut
-------------------------

The cm, trim_residual and trim_residual_gain misses of issue 6 were first put down to the VG
diffusions in the wells at VREF. Reading the gain bench of the closing CI of issue 6 at ff_hot
showed VREF at -1.15 mV in the reset and the trim, relaxing through the rotations (-0.50 mV at cycle
18, -0.12 mV at cycle 32), and the reset cell bench showed the path: RST's OUT-side diffusion in the
p-well at VREF passes 16.6 uA from VREF with OUT at VSS (out_fwd_na), where OUT sits in OFF and in
the trim's integrations. RST is now a T-switch (doc/blocks.md): the OUT side in the substrate, the
VG side in the well, their middle node tied to VREF while off, the OUT side opening after the VG
side. Runs of 2026-12-23 (schematic blocks, extracted core): out_fwd_na 0.76 nA at ff_hot; the gain
bench at ff_hot (build/lead/tsw2_gain_ff, an intermediate size) 6.9974 against 6.9774, VREF no
longer drifting; the charge left on VG in the break 0.29 to 0.54 mV at OUT over the three corners
for the committed sizes (benches/model_inj.sp), and RST 239 ohm at ff, 125 C, 1.62 V. The closing
CI of issue 7 gives the rows' figures.

That CI read rst_leakage 3.50 pA at ff_hot (limit 0.7), the same to five digits with the tie 4x
wider and with the OUT side at L 0.5. Reading the sweep point by point (reset_leak at ff_hot, run
build/lead/rl1 of 2026-12-23 evening) showed 8.4 fA into VG at every OUT level but one: at OUT
0.5575 V the node between the two halves sat 14.8 mV below VREF and VG took -3.49 pA. The bench's
abstol of 1e-18 A let no point converge in ngspice's 50 iterations, and gmin stepping left that
point in a false state. With abstol 1e-15 A (benches/reset_leak.sp) the reset_leak runs of the same
evening (build/lead/rl2_tt, rl2_ss_cold, rl2_ff_hot, schematic) read 1.4e-5, 5.6e-5 and 5.6e-5 pA;
abstol 1e-18 with 500 iterations a point gave 4.2e-5 pA at ff_hot. rst_leakage is met; the figure
is at the floor of the reading.

Review runs: R-7 and R-9
------------------------

R-7, rerun on 2026-12-24 evening on the rebuilt phases block (E-2): whole circuit, extracted core,
the cells of 1dfb21c (the one-stage delays, the XR2 interlock, 30 fF on each latch's QB, the rig
before the pacer of E-1), runs build/lead/h1_r7_tt and h1_r7_ff_hot (``signoff sim
signoff/wilrot.toml r7_reset --corner tt --samples 0`` and the like). The pacer and the latches'
30 fF, changed after these runs, are numerical and were not rerun here. The runs of 2026-12-23
evening (the T-switch reset cell, the phases block before its rebuilds) are in brackets.
E-1's latch (2026-12-25: 150 fF on each QB, long hold devices, no pacer) is a circuit change; R-7
was rerun on it at tt only (build/lead/e2r7_tt): OUT 0.009 to 1.801 V, VG - VREF -0.49 to
+0.87 V, peak input current 1.11 mA, 464 uA into the VREF pin, -0.090 pC into VREF in one RUN
cycle, OUT 0.52866, 0.52867 and 0.52866 V, so the tt column below stands but for the charge. ff_hot
was not rerun; the phases bench's three resets ran at every corner on the new latch (E-2).

R-7, reset asserted in mid-phi1 (cycle 5) and mid-phi2 (cycle 9) at CM = VDDH:

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ff_hot
   * - OUT range
     - 0.009 to 1.801 V (the same)
     - 0.018 to 1.981 V (the same)
   * - VG - VREF
     - -0.49 to +0.87 V (the same)
     - -0.38 to +0.63 V (the same)
   * - peak input current
     - 1.11 mA (1.13)
     - 0.75 mA (0.76)
   * - peak current into the VREF pin
     - 467 uA (433)
     - 226 uA (226)
   * - charge into VREF, one RUN cycle
     - +0.046 pC (-0.34)
     - -0.125 pC (-0.23)
   * - OUT at the sample before each reset and at the end
     - 0.52866, 0.52867, 0.52866 V
     - 0.52690, 0.52689, 0.52691 V

Every switch opens at once and the circuit restarts cleanly: the OUT samples before both resets and
at the end agree within 0.02 mV. OUT stays inside the rails and reaches VSS; RST's OUT side sits in
the substrate, so no diffusion on OUT faces the VREF well.

R-9, Vx = +VDDH and -VDDH and a 0 to 4.5 V common-mode step, each in mid-phi2: VG - VREF peaks at
0.95 V (tt) and 0.82 V (ff_hot), against the 0.6 V that the clamp holds in DC; up to 59 pC (tt) and
32 pC (ff_hot; 67 with the cell of issue 6) a step go into the VREF pin; OUT is back within 0.35 mV
of its level before the steps at tt and 0.1 mV at ff_hot, the rest being VREF's 100 us relaxation
from that charge. Not met: the clamp takes about 100 ns to act and the wells at VREF catch VG first
(signoff/pending, r9_transient).

Second and third attempts (2026-12-24, runs under build/lead/r9h, schematic reset cell with the
extracted core). Second: the clamp comparator's outputs carry 8 times the current and two
inverters drive each clamp gate; reset_leak's rows stay met, and the R-9 run reads 0.950 V (tt)
and 0.818 V (ff_hot). The run's waveforms show why: the peaks come about 220 ns after each CLK edge,
when a plate moves between the overloaded input pins and charges VG at 2 to 3 V a ns, past 0.6 V
within 0.35 ns. Third, by analysis: test copies in which an ideal controller switches the present
clamp devices at 0.35 V give 0.42 and -0.67 V with no delay and 0.84 V with 0.3 ns of lag, and a
passive path would need eight decades of current between rest and 0.6 V. R-9's 0.6 V is out of
reach for a clamp on VG; the cell stays as it was, and the next attempt belongs to the input path or
the phases block (limited unit-switch edges, or units held while the input is out of range). The
runs also show a -0.78 V peak at 31.24 us, the first RUN cycle after TRIM_LOAD, before any
overload; the bench's windows start at 58 us and do not read it.

Crossings
---------

Whole gain bench, extracted core, rerun on 2026-12-24 evening on the cells of 1dfb21c (as for R-7
above; runs build/lead/h1_x1_gain and h1_x2_gain: ``signoff sim signoff/wilrot.toml gain --corner
ss_cold --at vddh=5.5 --samples 0`` and ``--corner ff_hot --at vdd=1.62 --at vddh=4.5``); the runs
of 2026-12-23 evening in brackets:

.. list-table::
   :header-rows: 1

   * - figure
     - ss, -40 C, VDD 1.62 V, VDDH 5.5 V
     - ff, 125 C, VDD 1.62 V, VDDH 4.5 V
   * - gain_avg
     - 6.9990 (7.0005)
     - 6.9970 (6.9955)
   * - offset_after_mv / out_offset_after_mv
     - 0.093 / 0.652 (0.092 / 0.643)
     - 0.167 / 1.166 (0.168 / 1.174)
   * - gap_min_ns (R-10)
     - 247.4 (251.8)
     - 177.7 (202.2)
   * - break_vg_mv / break_out_mv
     - 125.6 / 140.9 (123.2 / 144.3)
     - 87.5 / 145.3 (87.3 / 144.9)
   * - vref_charge_pc
     - 0.042 (0.030)
     - 0.024 (0.015)
   * - supply_ma
     - 0.119 (0.117)
     - 0.242 (0.240)
   * - short_pulses
     - 0
     - 0

Every row that the gain bench feeds is met at both crossings, all 16 samples of each accepted.

Rerun on E-1's latch (2026-12-25, runs build/lead/e2x1_gain and e2x2_gain, the same commands):
gain 6.9990 and 6.9970, offset after trim 0.093 and 0.167 mV, gaps 247.4 and 177.8 ns, break
125.6 / 141.2 and 87.5 / 145.0 mV, vref_charge_pc 0.032 and 0.020, supply 0.119 and 0.242 mA, no
gate pulse under 1 us; every row that the gain bench feeds met, all 16 samples accepted.

Block benches that hold the reset cell, at the four crossings (ss, -40 C, 1.62 V, VDDH 5.5 V; ff,
125 C, 1.62 V, VDDH 4.5 V; passives high, then low, with tt transistors), schematic, runs
build/lead/xb*_* and xb2b, xb2n of 2026-12-23 evening; the passives crossings are two corners added
in a configuration copy (build/lead/xc.toml) that includes signoff/wilrot.toml:

.. list-table::
   :header-rows: 1

   * - figure
     - ss crossing
     - ff crossing
     - passives high
     - passives low
   * - rst_leakage, pA
     - 5.6e-5 (its ss_cold run)
     - 2.8e-5
     - 2.8e-5
     - 2.8e-5
   * - vg_leakage, pA
     - 0.013 (its ss_cold run)
     - 11.9
     - 0.014
     - 0.014
   * - vg_clamp, V
     - 0.320 (its ss_cold run)
     - 0.359
     - 0.263
     - 0.272
   * - RST on-resistance, ohm (at most 300)
     - 192 (its ss_cold run)
     - 239
     - 147
     - 147
   * - stability, least phase margin, degrees
     - 76.6
     - 68.8
     - 76.4
     - 72.4
   * - noise, uV (stretch row, at most 2)
     - 2.78 in CI at ss_cold
     - 2.82
     - 2.73
     - 2.81

reset_leak and noise never use VDDH, so at the ss crossing their ss_cold runs stand. Every binding
row is met at each crossing; the stretch row noise is missed as at the locked corners. The blocks
that did not change since issue 6 (bias, OTA, trim DAC, comparator, phases, core) keep their
crossing runs of 2026-12-23 morning (build/reset_h/x1_ss_vddh55, x2a, x2b, x3_rc_high, x4_rc_low,
not kept): trim_range, trim_step and startup met at each; phases bench least gap 250.8, 201.1,
197.5 and 151.8 ns. Seen then, no row: the transmission gates reach 487 ohm at VDDH 4.5 V and
125 C, and a core shifter's gate peaks at 0.397 V at ss with VDDH 5.5 V in the start-up (0.33 V at
ss_cold).

Review of the signed-off design (D-1 to D-8)
--------------------------------------------

The review of the closing CI of 2026-12-23 evening. D-2, D-3 and D-7 are carried by the
rail-and-VREF issue, D-5 by the drawn-blocks issue; each is listed in signoff/pending until then.

.. list-table::
   :header-rows: 1
   :widths: 5 22 6 22 22 23

   * - #
     - failing case
     - severity
     - fix
     - test or run
     - result (run)
   * - D-1
     - A fresh clone's ``make sim`` stopped at once: no build/layout/wilrot_core.gds (make mc the
       same); make model ran minutes with no progress.
     - moderate
     - sim and mc depend on the core's GDS (a rule that redraws it only when layout/wilrot_core.py
       or the kit's device cells change); model and model-records build the rtl and the GDS and
       print a progress line every 30 s.
     - tests/test_make.py: ``make -n`` of sim, mc, model and model-records in a copy of the tracked
       files must draw the core before ``signoff sim`` (it fails on the Makefile before the fix).
       ``make sim`` in a fresh clone with an empty HOME.
     - Met: the fresh clone (1dfb21c with the fix) ran pip, the rtl, Magic's devices, the layout,
       then "progress: cycle 5" to "cycle 30", exit 0 after 334 s, gain 6.99826 at tt, every row
       of the bench met (build/lead/h2_clone_sim). make model and make mc were not run from a
       fresh clone.
   * - D-2
     - Gain 6.9892 at CM = VDDH (ff_hot); VG - VREF -0.38 V at the SN edges.
     - serious
     - 4 pF of MIM on each input pin (cells/wilrot.spice), a reservoir for the channel charge of
       the gates closing onto the pin; see "Issue 19" below.
     - Rows cm_to_vddh (the cm sweep on to VDDH) and vg_excursion, vg_excursion_cm (gain and cm
       benches), every corner.
     - Met: see "Issue 19" below.
   * - D-3
     - Picocoulombs into the VREF pin in reset and trim.
     - serious
     - The VG-side wells and the tie on two followers of VREF (VREFB, VREFN) inside the reset
       cell; TRM held open at the entry into TRIM until RST has closed; TRM a T-switch tied to
       VREFB while off, with a dummy on the pin; see "Issue 19" below.
     - Rows vref_charge_reset, vref_charge_reset_cm (largest charge in a cycle of reset and trim),
       every corner.
     - Met at every corner in the gain and cm benches with TRM as a T-switch (0.073 pC worst,
       gain bench at tt; build/lead/v3_gain_*, v4_cmlow), design runs only: no CI has read the
       cm bench with the T-switch and no mismatch draw reads it (|open|, vref_charge_reset_cm);
       VG at the entry into TRIM is open (|open|, vg_entry); see below.
   * - D-4
     - The cm figure's numerical error (0.008% at ss_cold) is a sixth of its row, not a tenth.
     - moderate
     - The cm decks carry chgtol 3e-15 after the configuration's options (OPTIONS in
       benches/cm_sweep.py), for the cm runs alone. The rise below 2 V traced: the entry into RUN
       steps seven plates by about 3 V onto a floating VG (0.9 V below VREF), the VG-side wells at
       VREF draw about 10.5 pC from the pin, and VREF's 100 us recovery enters every phi2; its fix
       is D-3's (rail-and-VREF issue), notes/failures.md.
     - The cm bench at ss_cold at reltol 1e-5 with chgtol 1e-15 (build/lead/h3_cm_tight) and at
       chgtol 1e-15 alone (h3_cm_chg15), on the cells and rig of 0dbb02e; the cm bench at every
       corner in CI; the gain bench at CM 0.5 and 2.5 V with the wells' currents read
       (h3_trace).
     - Met for the numerics: chgtol 1e-15 alone reads 0.03572% against the tight run's
       0.03547% (each level within 0.0006%); the setting before it read 0.03683% on the same
       cells (within 0.0014% a level, build/lead/h3_cm_base) and 0.0426% in the closing CI of
       2026-12-24, so its error moves with the cells, and a chgtol below the default stays (3e-15 now, below); chgtol 1e-15 cost about 25% more time points a cm run, some 38 CPU minutes a
       landing (doc/ci_budget.md). The rise itself stays until D-3's fix: with 7 dVREF(phi2) taken
       out of each level the tight run reads 0.0013%. The pacer of E-1 came after these runs and
       went again with E-1's latch; the cm figures of the closing CI are on the committed cells.
       On the cells of the T-switch TRM, the cm sweeps of .ci/run in a fresh clone of d13bd3b
       (chgtol 3e-15) against sweeps at reltol 1e-5 with chgtol 1e-15, one at each corner
       (build/lead/acc_tight, acc_tight_tt and acc_tight_ff_hot): cm_gain_change +0.0029, -0.0004
       and -0.0003 points at ss_cold, tt and ff_hot, cm_to_vddh +0.0000 (tt) and +0.0011 points
       (ff_hot), vref_charge_run_cm within 0.009 fC, every level within 0.0025%
       (doc/ci_budget.md), each under a tenth of its row, for 17% fewer iterations in the cm
       bench than chgtol 1e-15; so the decks carry 3e-15.
   * - D-5
     - The noise stretch row misses (2.78 uV at tt) and was not listed.
     - moderate
     - Carried by the drawn-blocks issue (three attempts before the OTA is drawn).
     - The noise bench at three corners.
     - |open| (noise_stretch).
   * - D-6
     - A false latch state passes unseen: break_before_make read the corners only.
     - serious
     - See E-1: the cause fixed in the latch; the gap read over the 40 samples as well.
     - Rows break_before_make (three corners) and break_before_make_samples (40 samples at
       ss_cold), both from cycle 0.
     - See E-1.
   * - D-7
     - The first rotation after DONE carries VREF's relaxation.
     - moderate
     - D-3's fix; the gain post prints done_settling_us and the datasheet gives it at each corner.
     - The gain bench's zero readings after DONE, every corner.
     - Met: 10.0 us at tt, ss_cold and ff_hot, the first reading after DONE (build/lead/m2_gain_*,
       m4_gain_ff_hot); before the fix 10.0, 10.0 and 30.0 us, with the zero readings moving
       15.9 uV at ff_hot (build/lead/e2g_*, read by the new post).
   * - D-8
     - benches/core_startup.sp was four (in fact six) pasted copies of one harness, 617 lines.
     - minor
     - One harness subcircuit (wilrot_cs_harness) with six instances, its saves and lets written
       by a loop; 119 lines.
     - The bench at tt before and after (build/lead/h2_cs_before, h2_cs_after, schematic).
     - Met: the same 43 figures, equal to the 5 digits signoff prints (at most 2.4e-8 relative
       at the log's 11 digits).

Review of the third cut of the phases block (E-1 to E-5)
--------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 22 6 22 22 23

   * - #
     - failing case
     - severity
     - fix
     - test or run
     - result (run)
   * - E-1
     - A closed latch still flipped with 30 fF on QB (sample 11, closing run of 4007960); the row
       had left signoff/pending after one clean draw.
     - serious
     - The row back in signoff/pending at once. Cause: each flip on record comes in a step about
       an eighth as long as the one before, on D1's approach to C1: ngspice retries a refused step
       from the refused solution, in which closed latches had flipped, and both states solve the
       retry (more Newton iterations, itl4 100, change nothing in sample 19: the refusals are the
       truncation test's). Fifth attempt, a pacer in benches/rig.inc that bounded the step to
       about 5 ns after each CLK edge, did not suffice (sample 19 of the closing run of 4d130e5).
       Sixth: a latch whose flipped state solves no short step. The hold inverter's data devices
       are long (1.1 uA up, 1.8 uA down at ff_hot) and QB carries 150 fF of MIM, so a closed QB
       slews at most 12 mV a ns and no step under about 75 ns carries it across its threshold;
       the steps near C1 reach 26 ns without the pacer, which came out. The storage is there for
       the simulator (doc/blocks.md); the 30 fF with strong hold devices was not enough.
     - Sample 19's deck of the closing run of 4d130e5 rerun with the new latch and no pacer
       (build/lead/e2s19); the phases bench and the gain bench at tt, ss_cold and ff_hot
       (build/lead/e2ph_*, e2g_*); two 40-sample draws of the gain bench at ss_cold, CI's seeds
       (build/lead/e2draw_ci) and ``--seed 3`` (build/lead/e2draw_s3), on the committed cells.
       Rows short_pulses (three corners), false_gate_pulses and break_before_make_samples (40
       samples), break_before_make (three corners), all from cycle 0.
     - Sample 19's deck: clean, gap 253 ns (0.45 ns before). Phases bench: every restart row met
       at the three corners, as before. Gain bench: no gate pulse under 1 us at tt, ss_cold and
       ff_hot, gaps from cycle 0 of 152.3, 247.8 and 124.3 ns, gains 6.9982, 6.9996 and 7.0003
       (within 0.002% of the runs with the pacer). The two draws: no gate pulse under 1 us in any
       of the 80 samples; least gaps 232.7 ns (CI's seeds) and 231.5 ns (seed 3); gains 6.99949
       to 6.99983 and 6.99943 to 6.99983, sigma/mean 1.15e-5 and 1.19e-5; offset after trim at
       most 0.143 and 0.132 mV. Met; the rows left signoff/pending. Sample 17 of CI's seeds gave no
       figures at first: held()'s stillness bound of E-3 (below) refused its offset before trim
       and stopped the post; with the refusal confined to that figure its other figures are among
       the above.
   * - E-2
     - No CI bench leaves OFF after RUN; the R-7 and crossings tables predate the rebuilt block.
     - moderate
     - benches/phases.sp runs on to 245 us with three controller resets, each followed by a restart
       at the third CLK rise after release into one trim bit and RUN from PTR0: A during CLK high
       (54.5 us), B during CLK low (119.5 us), C inside the latch window after the 182 us rise, set
       by a latch of switches about 9 ns after GD rises (the window's place moves 2x over the
       corners). The latches start from OFF (.ic). benches/phases_restart.py reads the gates after
       the shifters.
     - Rows at every corner: restart_cases (the three resets where meant), restart_first_unit
       (PTR0 first), restart_early_enables and restart_early_rst_trm (nothing closes before the
       first window after a restart, the window counted open from its NOR's first tenth),
       restart_short_pulses (no unit gate on for under 1 us anywhere in the bench), reset_open
       (every unit gate, RST and TRM open within 20 ns of the reset). R-7 and the crossings rerun
       (sections below).
     - Met at tt, ss_cold and ff_hot (build/lead/ph_e2b, schematic, the committed cells): 3 resets
       placed, first unit 0, 0 early enables, 0 early RST or TRM, 0 short pulses, every switch
       open within 1.2 to 2.0 ns of the reset; the bench's other figures as before (gap 151.6,
       246.6 and 123.8 ns). The phases bench was not run at the crossings; R-7 and the gain
       crossings ran on the cells of 1dfb21c (before the pacer), and again on E-1's latch (R-7 at tt only).
   * - E-3
     - offset_before_trim read the OTA's offset alone (unity feedback through RST at code 16), not
       the amplifier's with RST's charge, coupling and leakage; held() did not check settling.
     - moderate
     - offset_before_mv = (after + held at code 16 - held at the final code) / 7 from the same
       run: the code-16 reading in phi1 of the trim's first cycle, the final-code reading as the
       mean over the zero rotation's RUN cycles at the same point of phi1 (100 ns before the CLK
       fall, RST closed); no cycle added. held() refuses an OUT - VREF that moved more than 10 uV
       in the microsecond before the reading; a refusal leaves out the offset before trim alone.
       It refused sample 17 of E-1's draw (CI's seeds): a settled OUT that zigzags by 11.8 uV
       between ngspice's 1 us steps in phi1 (9.4 uV in sample 10 of the closing run of 4d130e5),
       below the solver's tolerance on OUT, so the reading passes or fails by the steps (|open|,
       offset_before_sample17).
     - tests/test_measure.py (a known offset, a moving OUT refused, a small drift accepted, a
       refused reading leaving the other figures, a wrong final code refused); against a rotation at code 16 (the gain deck with TRIM_LOAD high at
       code 16, build/lead/h2_rot16_*), nominal runs at each corner, schematic blocks with the
       extracted core.
     - tt 0.0046 mV against 0.0039 mV from the code-16 rotation (the old reading 0.0797);
       ss_cold 0.0041 against 0.0036 (0.0449); ff_hot 0.118 against 0.134 (0.244): 15 uV
       input-referred apart at ff_hot, of which about 3 uV is VREF relaxing differently in the
       two runs; the rest is not traced (|open|, offset_before_ff_hot). No mismatch sample was
       compared: signoff sim runs no single sample.
   * - E-4
     - D-2 and D-3 stand at the low supply and at ss_cold; every RUN cycle draws 18 to 23 fC from
       the VREF pin.
     - serious
     - D-2's and D-3's fixes; the RUN cycle's charge traced to the tie's source and the p-wells
       of RST's VG side and its dummy (build/lead/s2_trace), now on VREFB.
     - Rows vref_charge_run, vref_charge_run_cm (net charge a RUN cycle), every corner and at
       CM = VDDH; the crossing VDD 1.62 V at CM 5.5 V (short deck).
     - Met: see "Issue 19" below. The linearity bench with VREF stiff through 1 mohm: 0.01320% at
       tt (build/lead/v2_lin_stiff_tt), the 1/Vx term unchanged; its cause and the 0 ohm stall
       are not traced (|open|, lin_vref_stiff).
   * - E-5
     - ci_time gave the aim as 45 minutes; XR2 (RST's TRIM path from C2) had no interlock against
       TRM; TRM closes with SP at entry into TRIM; model_blocks seemed to run at three corners;
       D-1 to D-8 were not in this table.
     - minor
     - signoff/pending's ci_time states the specification's 30 minutes; XR2 is a NAND4 with TRX,
       as XR1 waits for TRM to open (cells/wilrot_phases.spice); TRM at TRIM entry is D-3's and is
       carried by the rail-and-VREF issue; D-1 to D-8 above. Issue 19: TRM also waits for RST
       (TRM = TRIM and not RST, closing D1 after the CLK fall), so at the entry it stays open until
       RST has closed and opened.
     - Read. signoff runs a bench only at the corners of the rows that read it, and a fault only
       the rows it names: model_blocks ran at tt alone (build/lead/h2_mb, 77 s), as do model and
       the logic and flow commands; no bench key was needed.
     - Met. Phases bench at the three corners (build/lead/s1_ph3_*): TRM's highest value before
       RST has opened, over four entries, 0.05, 0.06 and 0.36 mV; RST and TRM overlap at most 25,
       23 and 31 mV; every restart row met.

Issue 19: the input range to VDDH, a quiet VREF pin and the trim rebuilt
------------------------------------------------------------------------

All runs below are whole-circuit runs of schematic blocks with the extracted core, unless named as
a block bench; the closing CI of the issue reruns every row (README). "Before" runs are the
committed cells of b726683 (build/lead/e2g_* read by the new post, build/lead/s3_cm_ff_hot); m2
runs are the cells of ee4d971, before the RST dummy's retune and the followers' larger pair
(neither moves a VG or VREF figure by more than a few percent: m4_gain_ff_hot against
m2_gain_ff_hot). ee4d971 and 82f46b4 were commits of the second session of 2026-12-25, whose work
did not land as commits; that work stands in db94a09. v-runs (v1 to v4)
are of the third session, with the T-switch TRM.

**D-2, the SN edges near the top rail.** Near a rail only one device of each input gate turns on,
and nothing cancels its channel charge; behind 1 kohm the pin dips, and the plates and VG with it.
Fix: 4 pF of MIM from each input pin to VSS at the top level. Slower or staggered pfet gate edges
would need the drawn core's shifters or the phases block redrawn, and staggering adds time points.

.. list-table::
   :header-rows: 1

   * - run
     - VG - VREF outside the break
     - gain
   * - short deck, ff_hot, CM 5.5 V, TRIM_LOAD, before (build/lead/d2x)
     - -379.5 mV, 171.5 ns after the CLK fall
     - (no gain read)
   * - the same with the reservoirs (d2c4)
     - -158.2 mV
     -
   * - the same at VDD 1.62 V, ff, 125 C (d2c4_x162)
     - -145.3 mV
     -
   * - CM 0 V, before / with the reservoirs (d2x_cm0, d2c4_cm0)
     - -219.3 / -110.7 mV
     -
   * - gain bench ff_hot CM 5.5 V (m1_gain_ff55)
     - -156.5 mV
     - 6.99479 (6.9892 in D-2)
   * - gain bench, CM 2.5 V, tt / ss_cold / ff_hot (m2_gain_*)
     - -104.9 / -80.5 / -124.4 mV (before: 164.3 / 121.5 / 178.4)
     - 7.0003 / 7.0001 / 6.9974
   * - cm bench ff_hot, 0 V to 5.5 V (m2_cm_ff_hot)
     - 111 to 159 mV, worst at 5.5 V (before: 180 to 381 mV)
     - 6.9969 to 6.9978 up to 4.5 V, 6.9949 at 5.5 V: cm_to_vddh 0.041% (before 0.134%),
       cm_gain_change 0.0122% (before 0.0232%)

The rise below 2 V of D-4 is gone at ff_hot (6.9969 at 0 V, 6.9978 at 0.5 V, against 6.9990 and
6.9992 before); ss_cold is read in the closing CI. The reservoirs also removed a charge that the
junctions had put on VG at every SN edge at 125 C: the offset in RUN at code 16 moved +0.23 mV at
OUT at ff_hot (short decks d3A against d3E), which took trim_residual at ff_hot to 1.55 mV; see
the RST dummy below.

**D-3 and E-4, the VREF pin.** The VG-side wells (RST's VG side, its dummy, the tie, TRM, the
clamp's low side) on VREFB and the clamp pfet's n-well on VREFN, two followers of the pin inside the
reset cell (cells/wilrot_vrefbuf.spice); with one node for both, VG's entry lifted the node and
TRM's pin-side diffusion conducted -5.63 pC (s2_dum_ff_hot). TRM held open at the entry into TRIM
until RST has closed (cells/wilrot_phases.spice). A half-size TRM dummy on the pin takes back the
pin half of TRM's channel charge at its last opening (10.4 fC in the first RUN cycle without it,
s2_comb_ff55).

.. list-table::
   :header-rows: 1

   * - run
     - largest charge a cycle, reset and trim
     - net charge a RUN cycle
   * - before, tt / ss_cold / ff_hot (e2g_*)
     - 6.81 / 4.52 / 15.94 pC
     - 22.4 / 19.5 / 28.5 fC
   * - before, cm bench ff_hot (s3_cm_ff_hot)
     - 4.07 to 11.21 pC
     - 26.0 to 26.8 fC
   * - gain bench tt / ss_cold / ff_hot (m2_gain_*)
     - 0.044 / 0.049 / 0.036 pC
     - 0.173 / 0.051 / 0.189 fC
   * - gain bench ff_hot with the final cell (m4_gain_ff_hot)
     - 0.038 pC
     - 0.117 fC
   * - gain bench ff_hot CM 5.5 V (m1_gain_ff55)
     - 0.034 pC
     - 0.111 fC
   * - cm bench ff_hot, 0 V to 5.5 V (m2_cm_ff_hot, TRIM_LOAD)
     - 0.00047 pC
     - 0.013 fC

The gain with VREF held stiff against the rig, ff_hot CM 5.5 V: 6.98940 against 6.98974, 0.005%
(build/lead/s2_stiff_ff55, before the reservoirs); D-3 gave 0.034%. With VREF quiet the gain at
ff_hot reads 6.9974, where the committed cells read 7.0003: most of that difference is the
relaxation that D-3 measured, which no longer enters. The linearity bench with VREF stiff through
0 ohm gave no figure (s3_lin_stiff, stopped after 35.8 CPU minutes, cause not traced); through
1 mohm, with the T-switch TRM below, it gave 0.01320% at tt, the gain 7.0005 at 2.5 mV falling to
6.9996 from 10 mV up (build/lead/v2_lin_stiff_tt, 2,057 s, 59,901 time points), against 0.01205%
for the cells of b726683 on the rig (s3_lin_tt) and the rig's figure of the closing run of this
issue (README). VREF held stiff leaves the 1/Vx term where it was: it is not the pin's drift, but an
offset of about 2 uV at OUT between the zero reading and the signal readings whose cause is not
traced; the model's curve stays flat to 0.001% because the model has no such term.

**TRM as a T-switch (third session).** The cm bench enters RUN straight from OFF (TRIM_LOAD high).
In .ci/run of 82f46b4 its runs entering at 0 to 1.0 V put up to 0.819 pC (ss_cold) and 0.317 pC
(tt) into the pin: RST closes onto OUT left at 1.73 V in OFF, then the new SP and SO gates close
onto floating plates and VG falls to 1.10 V below VREF (tt, entering at 0.5 V), so TRM, its gate at
VSS, turned on from its VG side and passed about 33 uA from the pin for 40 ns. Fix: TRM as two
8/0.5 nfets in series, their middle tied to VREFB by a 1/0.15 nfet on TRM's inverse while TRM is
off; what VG below VSS draws now comes from the follower. As TRM opens at the entry into RUN, the
pin side still conducts while the VG side's share lands on the middle node, so the pin dummy is
7/0.5, set on the runs (notes/failures.md). Runs with the final cell: v3_gain_* (gain bench), the
cm runs of v4_cmlow (0 to 2.0 V) with v2_cm_ss_cold, v2_cm_tt and v3_cm_ff_hot above (the cm runs
hold TRM open throughout, so the dummy's size does not enter them).

.. list-table::
   :header-rows: 1

   * - run
     - tt
     - ss_cold
     - ff_hot
   * - cm bench, largest charge a cycle, single TRM (.ci/run of 82f46b4)
     - 0.317 pC
     - 0.819 pC
     - 0.00047 pC
   * - the same, T-switch
     - 0.00039 pC
     - 0.00026 pC
     - 0.00045 pC
   * - cm bench: cm_gain_change / cm_to_vddh, T-switch
     - 0.0016% / 0.0020%
     - 0.0046% / 0.0046%
     - 0.0129% / 0.0401%
   * - gain bench: vref_charge_reset, single TRM (m2_gain_*) / T-switch
     - 0.044 / 0.073 pC
     - 0.049 / 0.072 pC
     - 0.036 / 0.070 pC
   * - gain bench: vref_charge_run, T-switch with a 4/0.5 dummy (v1_gain_*) / 7/0.5
     - 1.31 / 0.14 fC
     - 0.82 / 0.22 fC
     - 1.73 / 0.14 fC
   * - gain, T-switch (v3_gain_*)
     - 7.0003
     - 7.0001
     - 6.9974
   * - reset_leak: vg_leakage (v3_rl_*)
     - 0.016 pA
     - 0.016 pA
     - 19.8 pA (18.3 with the single TRM)

The largest charge of a trim cycle rose from 0.036 to 0.049 pC to 0.070 to 0.073 pC with the
T-switch and stays within the row's 0.1 pC. Split by phase (scripts/vref_charge_phases.py on the
gain bench at tt of `make sim`, 2026-12-25 fourth session, the cells of v3_gain_tt): every TRIM
cycle from 4 to 8 draws -13.5 to -15.1 fC in phi1 and -16.2 fC in phi2, and phi2 adds about 8.6 pF
times VG's rise above where it sat in cycles 3 and 4 (-0.56 mV) as TRM pulls VG back onto the pin:

.. list-table::
   :header-rows: 1

   * - cycle
     - phi1
     - phi2
     - VG - VREF before the CLK fall
   * - 4 (TRIM entry)
     - -15.09 fC
     - -16.21 fC
     - -0.560 mV
   * - 5 (MSB)
     - -13.48 fC
     - -59.26 fC
     - 4.445 mV
   * - 6
     - -13.70 fC
     - -37.49 fC
     - 1.940 mV
   * - 7
     - -15.10 fC
     - -27.06 fC
     - 0.687 mV
   * - 8
     - -14.87 fC
     - -21.56 fC
     - 0.064 mV

The largest cycle is therefore the MSB's, and it grows with the offset at the MSB's trial code
(about 9 fC a mV), which is why the mismatch draws spread it (0.029 to 0.093 pC in CI's draw). The
single TRM's runs were not split this way, so the share of the rise that is the T-switch's own was
not separated. A small switch that takes VG onto VREFB before TRM closes in phi2 would send the
C_VG term to the follower and leave the pin the follower's offset times C_VG (not built: the row is
met over both 40-sample draws, at most 0.093 pC in CI's of bbc8ba9 and 0.080 pC with seed 3,
build/lead/d2_draw). With the T-switch the loop bench reads 74.6, 76.6 and 70.3 degrees and
trim_search 0.03 to 0.25 mV (v3_loop_*; v1_trim_search_*, run with the 4/0.5
dummy, which sits on the pin and not on VG), as before. The rise
below 2 V of D-4 is gone from 0.5 V up; a step at CM 0 V alone stays (ff_hot 6.99676 against
6.99735 to 6.99766 from 0.5 to 4.5 V; |open|, cm_low_cm_rise). At ss_cold a sweep at reltol 1e-5
reads that step as -0.0010% where the CI's sweep reads -0.0045% (build/lead/acc_tight against the
closing CI of the fourth session, doc/ci_budget.md): there it is mostly the solver's.

Left open: at the entry into TRIM the plates float from OFF and step onto VINP as RST closes; the
OTA takes VG back through RST in about 180 ns, but VG peaks at 2.29 V at ff_hot, CM 2.5 V
(m2_gain_ff_hot; 0.94 V at tt, 0.82 V at ss_cold, 1.23 V at ff_hot CM 5.5 V), above VDD, where the
wells at the pin had held it at 1.24 V by conducting -15.9 pC into the pin (|open|, vg_entry).

**The followers' offset.** VREFB - VREF adds to every VG-side junction's bias (vg_leakage about
12 pA a mV at ff_hot). The first follower (8/2 pair, 4/2 mirror) gave 5.39 mV sigma and vg_leak up
to 221 pA over 40 samples at ff_hot (reset_leak bench, build/lead/m2_rl_mc_ff_hot); with a 32/8
pair and a 16/8 mirror, 1.37 mV sigma and 12 to 55 pA, one sample of 41 above 50 pA
(m4_rl_mc_ff_hot; |open|, vrefbuf_mismatch). Nominal: -0.09, +0.19 and -0.53 mV offset, vg_leakage
0.016, 0.016 and 18.3 pA, -3 dB at 0.79, 0.58 and 1.0 MHz with no peaking (m5_rl_tt, m4_rl_ss_cold,
m4_rl_ff_hot). Its kick transient stalled at abstol 1e-15 at tt with the larger pair and now runs at
1e-12 (benches/reset_leak.sp). Stability with the final cell: 74.6, 76.6 and 70.3 degrees
(m4_loop_*).

**The trim, one cycle a bit (R-5).** RST in phi1 on the previous code, the open-loop integration in
phi2 on the new one, the comparator's decision at the CLK rise, read at the next CLK fall, where
the code changes (rtl/wilrot_ctrl.sv, cells/wilrot_phases.spice). The reset on the old code leaves
an initial condition that the integration's gain (150 to 490 over the phi2) divides: at most 43 uV
input-referred in cycles 4 to 8 (s1_ts3_*, estimated cycle by cycle from the raw files), a tenth of
a step. The model's record over 1,000 offsets (make model-records of 2026-12-25, second session,
build/model/records.txt) shows it: 9 searches end beyond one step, by at most 9.4 uV (0.6349 against a
step of 0.6255 mV), where the two-cycle search left none. Six TRIM cycles (five bits and one on the final code), DONE at the 9th rise against the
13th; the gain deck 29 -> 25 cycles, 22,479 time points against 25,009 at tt (s1_gain3_tt against
s1_gain_before_tt). OUT still rails in the MSB cycle with +-6 mV planted (up to 1.985 V at ff_hot);
with the wells on the followers, RST's closing onto it reaches the pin as at most 0.05 pC.
The first two cuts read Q after the comparator's precharge and decided wrong (notes/failures.md);
CMPCLK now stays high until D1 after the CLK fall (|open|, comp_q_hold: the comparator's hold not
shown on its own bench).

**RST's dummy retuned.** With the SN edges' junction charge gone, RUN added +0.68, +0.36 and
+1.03 mV at OUT to the trimmed offset (tt, ss_cold, ff_hot; short decks d4t6, d4s6, d3A), where the
search leaves 0 to +1 step: trim_residual at ff_hot read 1.55 mV (m2_ts_ff_hot, limit 1.5). The
dummy's width moves it by about 2.0 mV an um at ff_hot and 1.0 at ss_cold (d4f65, d4f7, d4s7); at
6.65 um (from 6) the addition sits near minus half a step, and trim_residual reads 0.155 / 0.025
(tt), 0.216 / 0.183 (ss_cold) and 0.234 / 0.093 mV (ff_hot) for +6 / -6 mV (m3_ts_*, codes 24/5,
25/5, 22/4), against 1.03 / 0.90, 0.44 / 0.84 and 1.27 / 0.97 mV in the closing CI of 2026-12-25.
The gain bench at ff_hot: OUT offset after trim 0.083 mV (m4_gain_ff_hot), 1.387 before the retune.

**Two mismatch draws (fourth session).** The gain bench at ss_cold over 40 samples, the cells of
the T-switch TRM: CI's draw in the closing run of the third session (fresh clone of bbc8ba9) and a
second draw with seed 3 (`signoff sim signoff/wilrot.toml gain --corner ss_cold --samples 40
--seed 3`, build/lead/d2_draw, 2026-12-25 fourth session, 34 minutes on 8 cores). Every sample of
both gave every gain figure:

.. list-table::
   :header-rows: 1

   * - figure (row)
     - CI's seeds (bbc8ba9)
     - seed 3 (d2_draw)
   * - gain sigma/mean (gain_sigma)
     - 5.4e-6
     - 5.4e-6 (population), 5.5e-6 (sample)
   * - offset after trim, input-referred (offset)
     - at most 0.087 mV
     - at most 0.077 mV
   * - largest charge a cycle into the pin, reset and trim (vref_charge_reset)
     - 0.029 to 0.093 pC
     - 0.027 to 0.080 pC
   * - net charge a RUN cycle (vref_charge_run)
     - 0.135 to 0.271 fC
     - 0.152 to 0.278 fC
   * - VG - VREF outside the break (vg_excursion)
     - 79 to 123 mV over its 43 runs, corners included (123 at ff_hot)
     - 79.2 to 80.4 mV (ss_cold and its 40 samples)
   * - DONE until OUT's offset is within 10 uV (D-7)
     - 9.9985 to 9.9988 us
     - 9.9984 to 9.9990 us
   * - least gap, short pulses
     - at least 231 ns, none
     - at least 234.9 ns, none
   * - offset before trim (stretch)
     - 40 of 40 read in the closing CI of the fourth session (d3aed4b: the same seeds and deck),
       0.014 to 1.50 mV
     - 40 of 40 read, 0.0074 to 0.935 mV

With both draws and the three corners, vg_excursion, vref_charge_reset, vref_charge_run and the
datasheet's DONE settling left signoff/pending. The cm bench's rows are read at the corners only.

Issue 27: the trim span
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 22 6 22 22 23

   * - #
     - failing case
     - severity
     - fix
     - test or run
     - result (run)
   * - F-1
     - trim_range read the span from the mid code's offset, not from 0 V.
     - moderate
     - span_mv reads vos(0) and -vos(31).
     - Trim bench, three corners.
     - README (CI); 8.69 mV at ff_hot (trim ff_hot, schematic).
