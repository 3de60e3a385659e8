# Design failures met

Each entry: symptom, cause, fix. Grouped by block, in the order met. Runs were schematic-level
ngspice runs (signoff sim or plain ngspice in a work folder) during the first cut.

## Bias and OTA
- **Bias dead at 1.62 V and -40 C.** Symptom: the bias current collapsed. Cause: pfet_01v8 mirrors
  needed 1.2 to 1.3 V of VSG at this current. Fix: pfet_01v8_lvt mirrors.
- **Fatal model error at ss.** Symptom: "Pclm not positive" at ss. Cause: a 0.42/20 pfet start-up
  pull-up lies outside the kit's bins at that corner. Fix: two L = 8 um devices in series.
- **OTA output at the rail.** Symptom: OUT went to a rail. Cause: the IB port was left unconnected (the
  diode sat on an internal node). Fix: the diode on IB.
- **A0 short.** Symptom: a plain five-transistor first stage gave 74 to 78 dB against 84 dB.
  Cause: gm/gds of one stage at usable lengths. Fix: a folded-cascode first stage (94 to 104 dB).
- **GBW short at ss_cold.** Symptom: 4.95 MHz against 5.3 MHz with 2 pF and 72 uA in stage 2.
  Fix: CC 1.75 pF and 100 uA; phase margin at ff_hot stays 69 degrees.
- **Trim step shrinking with temperature (R-12).** A unit current copied from the tail gives a step
  proportional to kT/q. Fix, before it was built: the unit reference sums a copy of IB (rising with
  temperature) and VGS/RT (falling), with RT of the bias resistor's type; steps 0.62 to 0.65 mV at
  the three corners.
- **Bench slips** (trim, loop, startup decks): '>' inside a control 'let' is a redirection (use gt);
  'meas ... fall=last' on derived vectors failed (take the maximum of flag x time); values of one
  analysis vanish after the next (print each right after its analysis); a 10 Gohm DC path made a
  settling check drift (1e15 ohm there); two corners of one bench run at once overwrote one folder
  (run one after another, or give --out).

## Core, switches, shifters, reset
- **VDD detector too weak on a fast VDDH ramp (R-8).** Symptom: with VDDH first, OFF lagged VDDH by
  up to 2.3 V on a 1 us ramp and the switch gates reached 0.82 V. Cause: three stacked 0.42/20 pfets
  (1.4 uA) lost to the off sensing nfet through body effect, and nothing coupled the nodes on a fast
  ramp. Fix: one 0.42/20 pfet and MIM start-up capacitors; gates now peak at 0.33 V or less.
- **Detector threshold above the supply range.** Symptom: release at 1.75 to 1.9 V with a diode
  under the sensing nfet. Fix: drop the diode, a narrow long 2/4 nfet: 1.15 to 1.31 V.
- **RST on-resistance misread.** Symptom: 1.9 kohm for W = 10. Cause: five devices shared one
  ammeter in the sweep. Fix: one ammeter each (412 ohm at ss for 10/0.5), hence 20/0.5.
- **Clamp leakage at ff_hot.** Symptom: 1.3 nA at 20 mV with L = 0.15. Cause: drain-induced threshold
  lowering. Fix: L = 0.3 (44 pA). The clamp still holds 0.93 to 1.01 V at 1 mA, not 0.6 V (R-9):
  open, in signoff/pending.
- **Bench measures.** '.meas' with {param} inside .control, and 'let' on .meas results, fail in
  ngspice. Fix: control-mode meas with thresholds from the supply nodes.

## Comparator and phases
- **Comparator offset that depended on history.** Symptom: the threshold sat at +0.1 or -0.1 mV by
  the previous decision. Cause: the SR latch loaded the StrongARM outputs differently by the held Q.
  Fix: two kit inverters per side before a NOR latch; +-0.05 mV decides right from either state.
- **0.1 mV decisions inverted by numerics.** Symptom: both +-0.1 mV decisions wrong at reltol 1e-4.
  Cause: 0.1 mV is a 1e-4 imbalance of the pair's currents. Fix: reltol 1e-6 in the comparator bench
  (1e-5 and 1e-6 agree). In whole-circuit runs at 1e-4 a decision near threshold may go by numerical
  error, like a comparator offset of 0.1 to 0.2 mV against about 80 mV of open-loop integration.
- **Kit bins.** A 0.42 x 20 um nfet_01v8 fails at ss ("Pclm is not positive"), and L above 20 um at
  W = 0.42 has no bin. Fix: two L = 15 um devices in series as the delay's current source.
- **Slow phases bench.** '.tran 1n' capped the step at 1 ns (3 min 40 s). Fix: '.tran 10n'; figures
  moved by under 1 ns.

## Whole circuit, benches and measurement
- **16 s of CPU a clock cycle.** Symptom: 4 cycles of the gain deck took 63 s; 3,771 time points.
  Cause: with XSPICE bridges in the circuit ngspice drops trtol from 7 to 1 for every device; the
  deck's 50 ns step also capped the internal step; Sparse factored a 1,300-device matrix each step.
  Fix: 'set xtrtol=7' (the bridges only carry logic events, which are breakpoints anyway), a 1 us
  maximum step, KLU. 4 cycles then took 21 s; the whole gain deck (42 cycles) 4 min 48 s at tt.
- **Raw vectors not found.** Symptom: the measurement code found no 'valid' or 'clk'. Cause: ngspice
  writes a vector made by 'let x = v(x)' as 'v(x)'. Fix: the raw reader unwraps v() and i().
- **Second transient in one deck failed.** Symptom: "This VVP simulation has already run and can not
  be reused". Cause: the controller's Icarus image starts once per ngspice run. Fix: one transient a
  deck; the trim-search row sweeps its offset with 'at' (two runs).
- **Noise deck.** Symptom: 'RHS invalid' for the first analysis's result. Cause: after a second
  .noise the first one's vectors are in another plot. Fix: plot-qualified names (noise2.onoise_total).
- **Trim converging to the wrong code at the corners (second review, case 2).** Symptom: the gain
  bench's OUT offset after trim was 3.6 mV at ss_cold and 7.2 mV at ff_hot, worse than before trim
  (0.7 and 3.9 mV at code 16); at tt 0.93 mV. Cause: the phases block opened TRM and every SP in the
  break at the CLK rise between the two cycles of a bit; with VG floating and the bottom plates
  switching, VG was kicked while the OTA integrated open loop, and OUT slewed by up to 0.6 V in that
  break, so the compare read the kick, not the offset. Fix: in TRIM the SPs stay closed throughout
  and TRM = TPH | !C2 stays closed from the TPH = 0 cycle's phi2 to the end of the bit.
- **A false latch state at ff_hot (numerical).** Symptom: gap_min_ns 0.1 ns at ff_hot in one gain
  run: at one CLK rise a phases latch output and its neighbour both read 1.8 V for 1 ns with the
  latch closed, and one unit's OUT gate pulsed to 5 V. Cause: with trtol raised to 7 for the XSPICE
  run, a 1.9 ns step ahead of the clock edge let Newton settle on a wrong state of the latch loop;
  the same 27 cycles with xtrtol 3 and with xtrtol 1 showed no such state (runs in build/work, not
  kept). Fix: xtrtol 3 in signoff/wilrot.toml.
- **OUT offset at ff_hot from leakage into VG.** Symptom: after a good trim (unity-gain offset
  0.22 mV at OUT) the gain bench's OUT offset at Vx = 0 was 5.9 mV at ff_hot: OUT ramps by about
  3.7 mV over the 5 us of phi2, a current of about 1.5 nA into VG through C_j. Cause: junction
  leakage at 125 C of the diffusions on VG, most of them the clamp's two 40/0.3 nfets (R-9). It is
  offset only (the gain is 6.999 there) and within the 1 mV input-referred limit (0.85 mV), but
  the budget's 1.5 mV at OUT has no line for it. Open: a clamp with less junction on VG, which must
  also meet R-9; listed in signoff/pending.
- **CI past its time.** Symptom: the first whole CI run was on course for about 110 minutes: 43 gain
  runs of about 10.5 minutes each under eight-way load, then the cm bench, one run of 184 cycles
  that alone passed signoff's 30-minute limit at tt and would have started only after the gain
  runs. Cause: about 15 s of wall time a whole-circuit cycle under load, and one long run at the
  end of the queue. Fix: the cm bench runs its ten common modes as ten runs at once
  (benches/cm_sweep.py), each stepping from the previous common mode, and the gain deck lost two
  idle cycles (40 cycles).
- **Memory in CI.** Symptom: with the cm bench's ten runs at once at three corners beside the other
  runs, 26 ngspice processes held 16.7 GB of the machine's 24 GB, and the third corner would have
  added 6.4 GB. Cause: each whole-circuit ngspice holds about 640 MB (the kit's models). Fix: the cm
  runner starts four runs at a time.
- **Two mismatch samples refused (open).** Symptom: in the CI run, samples 3 and 27 of 40 at
  ss_cold gave no figure: in one cycle of the zero rotation after trim the gates at VALID's fall
  showed the next unit's OUT switch on (unit 7 for 6 in sample 3) and OUT was 188 mV off. Cause: a
  false Newton solution of a phases latch at a clock breakpoint (review case C-5; see "Phases block,
  second cut" below). Fix: the latch window waits for a slow ramp; samples 3 and 27 are clean.
- **cm row at ff_hot (open).** Symptom: gain rising with the common mode at ff_hot, 6.9995 at 0.5 V
  to 7.0072 at 4.5 V (0.111%, limit 0.05%); 0.028% at tt and 0.032% at ss_cold. Cause (review case
  C-1): VG floated with the OTA open loop in every break, and the clamp pushed about 0.9 pC a cycle
  into VREF, an offset drift that the paired gain turned into gain error. Fix: the loop stays closed
  through the break, and the clamp returns its charge to VDD and VSS.
- **Progress count broke every whole-circuit deck.** Symptom: with a second d_cosim instance in the
  rig (a bench-only counter printing the cycle), ngspice stopped with "This VVP simulation has
  already run and can not be reused". Cause: the Icarus shim starts one VVP image a run. Fix: one
  image, build/rtl/wilrot_ctrl_sim.vvp, the controller inside a wrapper (benches/progress.v) that
  prints "progress: cycle N" every five cycles; the controller itself is unchanged.

## Core layout
- **Top-cell rails off the detector's.** Symptom: m2.2 errors (KLayout 6, Magic 31) beside the
  detector, and LVS "reaches its net only through the well or substrate". Cause: the rail stubs to
  the left buses were drawn at slice-local y, 0.5 um below the detector's rails, so the detector's
  VSS reached the bus only through the substrate. Fix: the rails take the detector's offset.
- **via2 under the MIM (capm.8).** Symptom: 136 errors. Cause: the via2 of each bottom-plate line
  sat under its piece. Fix: the via2 on a met3 tab in the gap; that then failed capm.11 (1.34 um to
  unrelated met3) in a 1.6 um gap, so the gap became 2.0 um.
- **Core gain 0.7% low from an integration after the run.** Symptom: core_gain 6.9496 extracted,
  6.957 even on the schematic. Cause: integrating the saved VG current afterwards misses part of the
  1 ns switch spikes, differently for the input and OUT paths. Fix: the bench integrates the current
  inside the circuit (a current-controlled source into 1 pF); the schematic then gives 6.99995.
- **Unequal VG routing.** Symptom: gain spread 0.11% between feedback roles. Cause: each piece had 2,
  3 or 4 mesh bridges over bottom-plate edges, so VG-to-bottom-plate wiring was 43.4 to 44.4 fF.
  Fix: a stub on each of the four sides of every piece: 44.2 to 44.5 fF, spread 0.03%.
- **A fault on the schematic alone is never seen.** Symptom: a frozen shifter patched into
  cells/wilrot_core.spice was not caught. Cause: the rows simulate the extraction of the unchanged
  layout. Fix: the fault patches the layout script; signoff re-extracts the copy.
- **Bench slips.** A control vector named `a` shadowed node `a`, and `gmin` is an ngspice option
  name, so it never printed.

## Phases block, second cut
- **A latch flipping before its window (numerical).** Symptom: with the first lean block the phases
  bench gave gap_min_ns 0.03 ns at ff_hot: about 45 ns after the CLK rise, PTR latches whose input
  already held the new PTR flipped to it in one step, with the window closed at every accepted
  point; the same with Sparse, with gear and with trtol 1, while a lone latch with ideal gates held.
  Cause: a Newton iterate sent a glitch from D1's switching follower through C1 and the window's
  gates, which opened the latch within that iterate; the latch then converged in its other stable
  state. It matches sample 3 of the mismatch runs (SO7 in place of SO6) and the mode flip of
  cycle 26. Fix: the window also waits for D2's first ramp, which no iterate can move by more than
  about 6 mV a ns of step.
- **TRIM to RUN gap of 64 ns at ss_cold.** Cause: the SP were released at the window. Fix: the live
  MODE0 releases them at the CLK rise: 251 ns.
- **Charge through TRM on leaving TRIM.** Symptom: -0.085 pC into the VREF pin in cycle 17. Cause:
  the SP opening kicked VG while TRM was still on. Fix: TRM opens at the CLK rise and RST takes over
  0.3 ns later.
- **Loosened numerics move the gain.** Symptom: chgtol 1e-13 with xtrtol 7 moved the gain by
  0.034% at ss_cold. Cause: chgtol loosens the step control of every small device's charge, the
  switches' too. Not kept; nor xtrtol 7 alone (+0.014%), nor reltol 3e-4 (+0.1%, doc/ci_budget.md).

## Reset cell, second cut
- **Kit p-well/deep-n-well diode loses current in ngspice 45 (open).** Symptom: with pw2dn's anode
  on a node off ground (VREF), 3 to 20 uA from VREF went to ground, the same at every corner,
  linear in the anode voltage and zero at 0 V; with weak paths the operating point never
  converged. Cause: the combined kit library's rs is 900e-12 ohm um2, 3 pohm (3e11 S) at 300 um2,
  which rounds every other conductance on that node to about 6e-5 S whatever the solver; ps2dn has
  the same rs but sits on VSS, node 0. Three attempts (2026-12-24, runs build/lead/pw): the kit's
  subckt as intended, in halves with m = 2 (17.5 uA in, 1.3 pA out); the kit's ngspice-flavour
  model as a D element (conserves current, but signoff's netlister maps every kit element onto the
  combined subckt); the combined subckt with its anode at ground, an E source putting VDD - VREF
  across it and an F source returning its current from VDD into VREF (pin currents within 2 fA,
  reset_leak and the gain bench at ff_hot unchanged), which was committed and then taken back the
  same day: in the closing CI the loop bench's operating point at ss_cold (four reset cells) failed
  with "timestep too small" after gmin and source stepping. pw2dn stays out of the schematic
  (signoff/pending, well_diode_pw2dn).
- **Ratio error from unequal widths.** Symptom: the clamp's 1/8 reference came out at 0.39 of the
  tail and the window closed at ss_cold. Cause: the narrow-width effect between 0.5/1 and 4/1
  devices. Fix: one 1/2 unit device with m= for every ratio.
- **Pair starved with VG near VSS.** Symptom: the clamp's low side never tripped at ff_hot; the
  junctions clamped at 0.65 V instead. Cause: body effect with the pair's bodies on VDD, and nfet
  diode loads too high for the pair's drains. Fix: the pair's bodies on the tail node, lvt loads 4/1.
- **False DC solutions.** Symptom: a node at -1.7e9 V and a false latch state at ff_hot. Cause: the
  xhigh_po resistor's nonlinear model used as degeneration. Fix: res_high_po, whose model is linear.
- **Relaxation oscillation.** Symptom: under a slow 1 mA ramp VG swung 0.35 to 1.3 V at about
  25 MHz. Cause: the high side was bang-bang, an inverter driving a large pfet. Fix: a linear current
  comparator for the high side, and 8 pF on VG in the bench for the array.
- **Bench numerics.** Symptom: leakage readings of 4 to 49 pA that were not real, and "timestep too
  small" on E-source branches. Cause: vntol across a 1 kohm meter, and chains of E sources. Fix:
  ideal meters, plain sources, DC steps in place of a transient.
- **Overload faster than the clamp (open).** Symptom: in the R-9 run VG - VREF peaks at 0.95 V (tt)
  and 0.82 V (ff_hot), and up to 67 pC a step goes into the VREF pin; in the R-7 run at CM = VDDH,
  5.6 pC in one RUN cycle at ff_hot. Cause: the clamp takes about 100 ns to act, and the wells at
  VREF catch VG first. Not fixed: a faster clamp (more bias), the wells on a buffered copy of VREF,
  or a smaller kick in the break are the next attempts.
- **VREF pumped in the reset and the trim (open).** Symptom: at the crossing ff, 125 C, VDD
  1.62 V, VDDH 4.5 V the gain bench's gain fell from 6.9973 (first cut's reset cell) to 6.9797.
  Cause: in the reset (every switch open, OUT at the rail) VG floats to 0.67 V, and in the trim it
  swings from 0.08 to 0.98 V; the clamp pfet's p+ diffusion on VG sits in an n-well at VREF and
  forward-biases, so VREF falls about 1 mV; its 100 us relaxation during the rotations is an offset
  drift that the paired gain turns into gain error. Not fixed: the next attempts are the wells on a
  buffered copy of VREF, or RST closed in OFF so that VG cannot float.
- **One mismatch sample still refused (open).** Symptom: in the closing CI, sample 24 of 40 at
  ss_cold: at the CLK rise that ends cycle 30, VALID, seven SN gates and SO5 cross 1.8 ns before
  CLK reaches 0.8 V and come back 2 ns later; the measurement refuses the sample. Cause: a false
  Newton solution at the clock breakpoint in the enable path (not the latch, whose window the second
  phases block protects). Not fixed: a bounded step ahead of each CLK edge is the next attempt.
- **cm row at ff_hot missed again (open).** Symptom: 0.0755% in the closing CI (limit 0.05%), after
  0.041% with the loop closed through the break and the first cut's reset cell. Cause: the reset
  cell's wells at VREF pull VREF when VG moves (entry "VREF pumped in the reset and the trim").

## Issue 7: reset cell third cut, numerics, model, logic, datasheet

- **VREF pulled by RST's OUT side (fixed).** Symptom: at ff_hot VREF sagged to -1.15 mV in the
  reset and the trim and relaxed through the rotations (-0.50 to -0.12 mV over cycles 18 to 32 of
  the gain bench), and the gain read 6.9774. Cause: not the VG diffusions, as first thought: RST's
  OUT-side diffusion sat in the p-well at VREF, and with OUT at VSS it passed 16.6 uA from VREF
  (reset_leak's out_fwd_na; 61 nA at tt). Fix: RST as a T-switch, OUT side in the substrate, the
  middle node tied to VREF while off: 0.76 nA, gain 6.9974 to 6.9979 at ff_hot (build/lead/tsw*).
- **T-switch injection (fixed).** Symptom: with both halves of the T-switch on RST the RUN offset
  after trim read 51.7 mV at OUT at ff_hot. Cause: the OUT side (body at VSS, higher threshold)
  opened first and its channel charge reached VG through the still-open VG side. Fix: the OUT side
  opens some ns later (RST or a late copy of RST); then 3.8 mV, and with the VG side cut from 20 to
  12 um (dummy 6 um), and the OUT side at 40/0.3 for RST's 300 ohm, 0.29 to 0.54 mV at OUT
  (benches/model_inj.sp, three corners; the dummy moves it by about 2 mV a micron).
- **Mismatch sample 24 refused (fixed, third attempt).** Symptom: a false state 1.8 ns before the
  CLK rise that ends cycle 30. Cause: an 863 ns step onto the clock ramp's breakpoint. Fix: a
  breakpoint 20 ns ahead of every CLK edge in benches/rig.inc: the rerun of that sample gives
  gain 7.00019 and 0.062 mV after trim, for 3% more time points (build/lead/s24_base, s24_bp).
- **Solver settings (recorded, not a failure).** xtrtol 5 and 7 move the gain by 0.06% and 0.09%
  against xtrtol 1 and reltol 1e-5, which agree with the signed-off setting within 0.013%
  (doc/ci_budget.md); no looser setting is kept.
- **Model gain 0.64% off at ff_hot (fixed).** Cause: 1/A as a quadratic through three gains went
  negative between 0 and +0.1 V. Fix: a seven-point table, 1/A linear between points.
- **Model records refused their schedule (fixed).** Cause: numpy floats written as np.float64(...).
  Fix: plain floats.
- **Model fault crashed instead of failing its row (fixed).** Cause: the GBW sweep started at 1 MHz
  and the fault's GBW is 0.85 MHz. Fix: sweep 10 kHz to 1 GHz.
- **Model A0 deck biased through 10 Gohm (guarded).** Leakage into VG could move OUT off the
  table's points; a 1e9 H inductor sets the DC point now and the bench refuses a point more than
  20 mV from its place.
- **Logic bench blind to TRIM_LOAD outside OFF (fixed).** Symptom: two cell swaps in the routed
  netlist passed the bench. Cause: no case moved TRIM_LOAD or TRIM_IN after the release. Fix: both
  take random values at every CLK fall once out of OFF; the swaps then gave 136 and 83 failures.
- **OpenROAD crash (worked round).** Signal 11 in sta::Properties::getProperty from get_property
  on a path of find_timing_paths; report_checks -corner C -format end in its place.
- **Datasheet figures missing, and every row "on the schematic" (fixed).** Cause: a post step's
  output is in post.log and a command bench's in command.log, and the run's tables say schematic
  for every row of a configuration of kind models. Fix: the generator reads all three logs and
  takes the source from each bench's cells.spice ("extracted by Magic").

## Issue 7, follow-up: rst_leakage

- **rst_leakage 3.50 pA at ff_hot (fixed in the bench).** Symptom: the same 3.5001 pA with the tie
  4x wider and with RST's OUT side at L 0.5. Cause: the bench's abstol of 1e-18 A let no sweep
  point converge in ngspice's 50 iterations; gmin stepping then left one point (OUT 0.5575 V) in a
  false state with MID 14.8 mV below VREF, while every other point read 8.4 fA into VG unchanged.
  The 3.5 pA was that one point. Fix: abstol 1e-15 A in benches/reset_leak.sp; reset_leak at the
  three corners (build/lead/rl2_*) now reads 1.4e-5, 5.6e-5 and 5.6e-5 pA, and with abstol 1e-18
  and 500 iterations a point the same sweep read 4.2e-5 pA.
- **A 10 ns SN pulse in one mismatch sample (open).** Symptom: make mc (build/mc), sample 22 at
  ss_cold: unit 3's SN gate rises 1.1 ns after its OUT gate falls at the CLK rise that ends cycle
  21, and falls with every other SN gate 10 ns later; the 39 other samples keep 242 to 263 ns.
  Cause: a false Newton state. A rerun of that sample alone with the phases block's nodes saved
  (build/lead/s22) shows unit 3's PTR latch output falling in one 1.4 ns step that follows a 41 ns
  step, with the latch closed (GD low) and C1 not yet risen, 71 ns after PTR3 fell; the SN enable
  then follows it until C1 rises. Fix: none yet (a bounded step through the break, as the
  breakpoint ahead of each CLK edge did for C-5); signoff/pending gap_sample22.

## Issue 6, CI time: phases block third cut

- **A closed PTR latch flipped at ff_hot (fixed).** Symptom: the phases bench with the one-stage
  delays read gap_min_ns 0.09 at ff_hot: at each move of the pointer the new feedback unit's gates
  rose again 0.1 ns after the old unit's SN fell, at D1. Cause: a false Newton state, seeded by a
  real glitch. The window NOR (norw) had its slow input C1S on top of the pfet stack; when WEN and
  GA fell at C1, the two upper nodes' charge lifted the window node GN by 0.19 V (C1S still high),
  and in the 3 ns step onto that edge an iterate opened the latches, which then held the new PTR.
  The same bench with the step bounded to 1 ns keeps the latch at 1 mV. Fix: C1S's pfet next to
  the window node; the glitch is gone and the bench reads 152, 247 and 124 ns at tt, ss_cold and
  ff_hot (build/lead/ph5_*).
- **R-9 overload, second and third attempts (open, out of reach in the reset cell).** Symptom: with
  the clamp's comparator outputs carrying 8 times the current (4 uA) and two inverters driving
  each clamp gate (build/lead/r9h/wilrot_reset.attempt2.spice, 8 uA more supply at tt), the R-9
  run still peaks at 0.950 V (tt) and 0.818 V (ff_hot); reset_leak's rows stay met. Cause: the
  peaks are not the Vx steps but the unit switching that follows while the overload is on: about
  220 ns after each CLK edge a plate moves between the input pins and charges VG at 2 to 3 V a ns,
  so VG - VREF passes 0.6 V within 0.35 ns and tops at 0.93 V within 0.6 ns. Third attempt, by
  analysis: test copies with an ideal controller switching the present clamp devices at 0.35 V
  (build/lead/r9h/ideal_*) give 0.42 and -0.67 V with no delay, 0.84 V with 0.3 ns of lag and
  0.93 V with 2 ns; a passive or pre-biased path would need eight decades of current between
  30 pA at rest and milliamperes at 0.6 V, where a device gives about six at 125 C. The cell was
  left as it was. The fix lies upstream: slower or resistive unit-switch edges on the inputs, a
  current limit in the input path, or the phases block holding the units while the input is out
  of range. A faster clamp does cut the charge into VREF (about 4 pC an event with a 2 ns
  response, against 14 to 30 pC).
- **Stale SN and SO gates on leaving OFF (fixed).** Symptom: with the chain stopped by the live mode,
  the gain bench showed SN and SO gates of seven units on for 51 to 90 ns at 71 us, the CLK rise
  that enters TRIM after the lead cycle's reset; no row saw it (break_before_make reads from the
  first rotation on). Cause: the latches hold MODE and PTR and open only in a window of the running
  chain, so they kept RUN through the reset, and on leaving OFF the live mode's gate released the
  stale RUN gating until the new window. Fix: the chain runs until the latched mode is OFF too
  (XLOF, XCKG); the gain bench at the three corners (build/lead/g3_*) has no gate pulse shorter than
  1 us anywhere in the run, and its figures are those of the runs without the fault.
- **Six closed latches flipped in one mismatch sample (open).** Symptom: in the first signoff run
  with the one-stage delays (build/signoff/wilrot, 2026-12-24), mismatch sample 24 at ss_cold read
  gain 7.0022 (the others 6.99996 to 7.00061) and gap_min_ns 0.74: at the CLK rise that ends cycle
  28 the SO gates of units 0, 1, 2, 5, 6 and 7 rose for 22.7 ns. Cause: a false Newton state; the
  run rerun with the phases block's nodes saved (build/lead/s24) shows the PTR latches of those six
  units (D low, window closed, GD at 0 V) going from 0 to 1.55 V in one 1.9 ns step after a 12 ns
  step, 71 ns after the rise, while only D1's ramp moved; sample 22's state of the last landing is
  gone in the same run. Not fixed: the latches' two states are both solutions of a long step; a
  bounded step or storage that a step cannot flip are the next attempts (signoff/pending). The closing CI of
  2026-12-24 shows the same in sample 35 (six SO gates on for 28.5 ns, 67 ns after the CLK rise that
  ends cycle 29, gain 7.0019); no other sample or corner has a gate pulse under 1 us.
  Fixed later that day: sample 35's deck rerun with ngspice (build/lead/s35/base) repeats it to the
  nanosecond; with the phases nodes saved (s35/dbg2), latch 0 goes from Q = 0, QB = 1.62 V to
  Q = 1.57 V, QB = 0.05 V in one 2.4 ns step after an 18.5 ns step, with G, GB, D and VDD still, so
  the flip is the solver's alone: both states solve a long step, and a QB of a few fF moves too
  little charge for the step control to refuse it. 10 fF MIM on Q and QB still flipped (another
  cycle, s35/c10); 30 fF on both (s35/c30) and 30 fF on QB alone (s35/c30qb) gave a clean run, gain
  7.00052, gap 238 ns, at 1.8% more time points for QB alone. Fix: 30 fF on each latch's QB; with
  it sample 35 and a new draw of 24 samples (seed 2) show no gate pulse under 1 us, and row
  false_gate_pulses reads every mismatch run for one. Not fixed for every draw: in the closing run
  of the same evening (the reset cell's diode construct taken back) sample 11 had SO7 on for
  22.4 ns, 75 ns after a CLK rise; the row is listed in signoff/pending.
- **A latch window on the enables alone (taken back).** Symptom: with the window's wait for D2's
  ramp removed (its NOR on WEN and GA only, to merge the window's separate burst of time points
  into C1's), the gain bench read gap_min_ns 0.77 at tt and 1.46 at ss_cold, with 8 to 16 SO and SN
  gates on for 17 to 25 ns about 70 ns after CLK rises (signoff sim gain at the three corners,
  2026-12-24, in a work copy, not kept).
  Cause: the window then opened while SORB was still rising; the unit NOR gates, with SORB near
  their threshold and the new LB falling, passed a partial pulse that the shifters made whole. The
  wait for the ramp is timing margin as well as a guard against a Newton iterate. Fix: the wait
  stays.

## Issue 18: figures that hold on any draw of the solver's steps

- **A closed latch flipped after a long step over D1's ramp (fixed in the latch).** Symptom: in the
  closing run of 4007960, mismatch sample 11 at ss_cold had SO7 on for 22.4 ns, 75 ns after the
  CLK rise at 181 us, with 30 fF on every latch's QB; the next 40-sample run, with no cell changed,
  was clean. Cause: sample 11's deck of that run, rerun with ngspice (build/lead/s11/base), repeats
  it; with the phases nodes saved (s11/dbg) latch 7 goes from Q = 0, QB = 1.62 V to Q = 1.45 V,
  QB = 0.41 V in one 1.94 ns step that follows a 12.3 ns step, with D, G, GB still and D1's ramp at
  0.58 V, 22 ns before C1. The step is about an eighth of the one the solver would try next: that
  attempt was refused and ngspice retried from its solution, in which the latch had flipped (both
  states solve a long step); the three earlier flips on record (samples 22, 24 and 35) have the same
  pattern (1.4 ns after 41 ns, 1.9 after 12, 2.4 after 18.5), so the 30 fF, which made the flip
  36 fC, could not stop it. (Read first as a failed Newton iteration; itl4 100 on sample 19 below
  changed nothing, so the refusals are the truncation test's.)
  Tried on the same deck: xmu 0.4 and chgtol 1e-15 each give a clean run (s11/xmu40, s11/chg15), as
  any change of the step sequence does; chgtol costs 79% more time points. Fix: a pacer in
  benches/rig.inc bounds the step to about 5 ns for 150 ns after each CLK edge, which removes the
  long step before C1 (s11/pace with a 3.5 ns bound: clean); the 30 fF came out. Cost: 5 to 6%
  more time points a gain run at ss_cold and ff_hot, 6.4% at tt (build/lead/pace3).
  Not fixed for every draw (open): in the closing run of 4d130e5 (fresh clone, CI's seeds), mismatch
  sample 19 at ss_cold has the SO gates of seven units on for 5.1 to 5.3 ns at 171.087 us, 87 ns
  after a CLK rise, gap 0.45 ns. Its raw file shows the pacer's steps of 4.6 to 5.3 ns up to
  84.8 ns, then a 0.72 ns step (about an eighth of the next attempt again), after which SN0 falls
  and SO0 rises over 1.5 ns as the latches regenerate from a half-flipped state, until C1 turns
  every enable off at 91.6 ns. So a 5 to 6 ns attempt this close to C1 (the follower's switching
  onset) is refused too, and the retry from its solution flips the latches as before: the bound is
  not small enough, and bounding the whole approach to C1 at about 1 ns would cost far more. The
  sample's deck rerun with ngspice (build/lead/s19/base) repeats it to the time point (26,254), and
  with itl4 = 100 (s19/itl4) gives the same 26,254 points and the same flip: no Newton iteration
  ran out, so the refusals are the truncation test's. Fix (sixth attempt, 2026-12-25): a latch
  whose flipped state solves no short step. Each latch's hold inverter now has long data devices
  (pfet 0.42/15, two nfets 0.42/15 in series: 1.1 and 1.8 uA at ff_hot) and QB carries 150 fF of
  MIM, so a closed QB slews at most 12 mV a ns and can't cross its threshold in a step under
  about 75 ns, while the steps near C1 without the pacer reach 26 ns in running cycles (sample
  19's deck without the pacer, build/lead/e1s19nop). Sample 19's deck with the new latch and no
  pacer (build/lead/e2s19): clean, gap 253 ns, 26,254 time points as before. The pacer came out:
  at 1/64 of its amplitude it still cost 880 points of sample 19's deck (e1v2), since its sin^2
  window, not the wave's amplitude, set its steps. A first cut with one hold nfet (3.6 uA at
  ff_hot, threshold in about 37 ns of a first-order step) took 1.5% fewer points on that deck
  (25,877, e1s19nop) but kept only 1.4x over the 26 ns; the slower one stays.
- **A settled OUT refused as moving (measurement; open).** Symptom: in E-1's draw with CI's seeds
  (build/lead/e2draw_ci), sample 17 at ss_cold gave no figures at all: held() read OUT - VREF
  moving 11.8 uV in the microsecond before the code-16 reading (bound 10 uV), and the refusal
  stopped the whole gain post. Cause: in phi1 ngspice steps 1 us, and OUT - VREF zigzags between
  those points (up 13 uV a us, then down 15), below the solver's tolerance on OUT (reltol 1e-4 of
  0.5 V, about 50 uV); the other samples read up to 6.7 uV, and sample 10 of the closing run of
  4d130e5 read 9.4. Fix, part one: a refused held reading now leaves out the offset before trim
  alone (measure/wilrot.py, figures_gain), which no other figure uses, and says why in post.log;
  the bound stays at 10 uV. Sample 17's other figures read the same with either post. Open: the
  reading itself needs steps that resolve OUT there, for instance a bounded step over the
  microsecond before each held reading, which changes the gain deck and needs both draws again
  (signoff/pending, offset_before_sample17). A first cut raised the bound to 50 uV; it was taken
  back, as it eased a check to get a pass.
- **Control-language variable with a dot (bench slip).** In ngspice's control language `$c.xc`
  reads the dot as part of the variable's name; `{$c}.xc` is meant (benches/core_startup.sp).

## cm bench (review case D-4)
- **Gain low below 2 V common mode (open: fix with the rail-and-VREF issue, D-3).** Symptom: cm
  bench at ss_cold, ten times tighter settings (build/lead/h3_cm_tight): 6.9973 at CM 0 and 0.5 V,
  6.9981 at 1 V, 6.9990 at 1.5 V, 6.9997 from 2 V up; 0.0355% of the 0.05% row. Cause: the entry
  into RUN, not the common mode. In OFF the open switches leave the bottom plates near 3.0 V; in
  cycle 3 the input units close onto the previous level (0 V in the CM 0.5 V run), and the 3 V step
  on seven plates takes VG to 0.90 V below VREF. The n+/p-well junctions of the VG-side nfets (RST's
  VG side, its dummy, TRM, the clamp's low side, in wells at VREF) then draw 10.45 pC from the VREF
  pin (10.69 pC in all that cycle): VREF falls 97 uV and relaxes over the rig's 100 us, moving 4.3
  to 0.7 uV in each phi2, which OUT - VREF carries times 7. Gain 6.99722, and 6.99969 with
  7 dVREF(phi2) taken out. From 2.0 V the step is 1 V: VG stops 0.47 V below VREF, the wells carry
  0.06 pC, VREF stays within 2 uV (6.99979, and 6.99974 corrected). Not the cause: the RUN cycle's own
  charge, 18.1 fC into the VREF pin and under 0.1 fC through the wells at both levels, although
  the plates' spike as SN closes moves from +64/-153 mV to +93/-125 mV with the TGs' nfet/pfet
  balance (build/lead/h3_trace, cm0p5 and cm2p5: committed settings, schematic blocks, extracted
  core, the wells on a 0 V meter). With 7 dVREF(phi2) taken out of every level of the tight
  run the figure reads 0.0013% in place of 0.0355%. Fix: with D-3's (VG-side wells off the VREF
  pin; no volt-sized plate step onto a floating VG at RUN entry). Until then the figure reads
  VREF's recovery.
- **Phases bench: reset C never fired under signoff (fixed in the bench).** Symptom: the reset meant
  to fall inside the latch window did not come in signoff's runs (two resets and two releases), while
  the same deck in plain ngspice fired it; a trigger node named `q` had first been shorted to the
  comparator's output of the same name. Cause: not traced; the trigger was a behavioural current
  source with a condition (`a && b ? 1 : 0`), and signoff runs ngspice in its HSPICE-compatible mode.
  Fix: the trigger is a latch of voltage-controlled switches (armed by a PWL, set by the window, held
  by itself), and the forcing of MODE1, PTR1 and the RST_N marker is by switches too; it fires about
  9 ns after GD's rise at every corner (build/lead/ph_e2b).
- **Phases bench: enables counted before the window that they follow (fixed in the measurement).**
  Symptom: every restart counted SP0..7 and TRM as closing before its first latch window. Cause: the
  window was read at GD's half-swing, while the latches already pass as the window's NOR (GN) ramps:
  TRIM's SP and TRM followed GN's first tenth by 2.3 ns and preceded GD's half by 7 ns at tt. Fix:
  the window counts open from GN's first tenth (benches/phases_restart.py). The bench's own start
  also showed eight SN pulses of 51 ns at tt: it entered TRIM at the first CLK rise from latches left
  by the operating point in RUN; they now start from OFF (.ic), as the controller's reset leaves them.

## Issue 19, part 2: a quiet VREF pin (D-3, E-4)
- **Wells at VREF took the VG-side junctions' charge into the pin.** Symptom: gain bench, ff_hot,
  CM 5.5 V (build/lead/s2_base_ff55, schematic blocks, extracted core): -4.82 pC into the VREF pin
  at the entry into TRIM, +1.20, -6.14 and -0.90 pC at the next three RST closings, and about
  70 fC net in every RUN cycle; ss_cold, CM 2.5 V (build/lead/s2_base_ss): +4.53 pC at the entry,
  6 to 30 fC a RUN cycle. Cause, from a copy of the deck with a 0 V source in series with each VREF
  connection (build/lead/s2_trace): in the RST closings the clamp pfet's n-well (-6.17 pC) and the
  p-well under RST's VG side, its dummy and the clamp's low side (+1.1 pC) conducted as VG left
  VREF by 0.45 to 0.62 V; in RUN the tie's source (about 35 fC a cycle) and the p-well junctions of
  RST's VG side and its dummy (about 27 fC at VG - VREF = -0.38 V). Fix: the wells and the tie on
  VREFB, a follower of the pin (cells/wilrot_vrefbuf.spice) inside the reset cell; on the pin stay
  the OTA's INP, the comparator's INN, TRM's source and the clamp window's reference, all gates
  but TRM. RUN cycles then take under 0.2 fC at ff_hot CM 5.5 V and tt (build/lead/s2_gain_*).
- **A buffer with an nfet_01v8 mirror: 18 mV of offset at ff_hot.** Symptom: VREFB 18.4 mV above
  VREF at ff_hot, DC gain 0.77 (block bench, build/lead/s2_vb_run). Cause: the 2/4 mirror diode sat
  at 0.73 V, leaving the input pfet 0.19 V of VSD (triode). Fix: lvt mirror 4/2 with its diode near
  0.5 V: +0.36, +0.99, -0.42 mV (build/lead/s2_rl2).
- **Clamp window's reference kept on the pin.** Moving it to VREFB looks free (a gate), but a forward
  junction can pull VREFB toward VG in an overload, and the window would move with it; it stays on
  the VREF pin.
- **Per-cycle charge read on a uniform grid.** Symptom: a 40001-point grid over a RUN cycle gave
  -1.2 to +0.5 fC at tt where the solver's own points give -0.1 to +0.1 fC. Cause: the pin's current
  carries about +-520 fC in and out in each break in spikes shorter than the grid's 0.25 ns. Fix:
  integrate over every point the solver wrote (measure/wilrot.py's integral does).
- **The entry into TRIM, before the phases block's fix.** With the wells alone the entry into TRIM
  still put -4.30 pC (ff_hot, CM 5.5 V), -15.3 pC (ff_hot, CM 2.5 V; -15.9 pC on the committed
  cell, build/lead/s2_base_ff_hot), +6.80 pC (tt) and +4.50 pC (ss_cold) into the pin, through TRM,
  closed while the plates stepped (build/lead/s2_gain_*). With TRM held off until RST has closed
  (cells/wilrot_phases.spice of the same day) every reset and trim cycle takes at most 35 fC at
  ff_hot, CM 5.5 V, and 50 fC at ss_cold (build/lead/s2_comb_ff55, s2_comb_ss).
- **TRM's opening at the entry into RUN.** Symptom: the first RUN cycle took 7.0 fC (ss_cold) to
  10.4 fC (ff_hot, CM 5.5 V) from the pin, which the 8-cycle mean of row vref_charge_run counts
  (0.87 and 1.31 fC against 1 fC). Cause: the pin half of TRM's channel charge at its last opening,
  never taken back (each earlier opening is followed by a closing within the trim). Fix: a
  half-size dummy on the pin, gate on TRMB: 1.25 fC in that cycle, row 0.16 fC at ff_hot, CM 5.5 V
  (build/lead/s2_dum_ff55).
- **One shared well node let VG's entry reach the pin again.** Symptom: with every VG-side well on
  one VREFB, the entry into TRIM at ff_hot, CM 2.5 V, put -5.63 pC into the pin
  (build/lead/s2_dum_ff_hot). Cause: VG rose 1.44 V above VREF; the clamp pfet's p+ on VG lifted
  the shared node through its n-well, and TRM's pin-side n+ in the p-well on that node then
  conducted into the pin. Fix: the clamp pfet's n-well on a second follower (VREFN): 35.9 fC
  (build/lead/s2_two_ff_hot).

## Issue 19, parts 1 and 3: the input range to VDDH and one cycle a trim bit
- **VG 0.38 V below VREF at the SN edges at CM = VDDH (D-2).** Symptom: short decks at ff_hot,
  TRIM_LOAD, CM 5.5 V: VG - VREF -379.5 mV at 171.5 ns after the CLK fall, in every RUN cycle; the
  pins dipped 0.58 V (build/lead/d2x, schematic blocks, extracted core). Cause: near the top rail
  only the pfet of each input gate turns on; nothing cancels its channel charge, which the pin
  behind 1 kohm supplies by dipping, and the plates and VG follow. Fix: 4 pF of MIM on each input
  pin at the top level, a reservoir for that charge: -158.2 mV (build/lead/d2c4), -145.3 mV at
  VDD 1.62 V (d2c4_x162), -110.7 mV at CM 0 (against -219.3, d2c4_cm0, d2x_cm0). Slower or
  staggered pfet gate edges would need the drawn core's shifters or phases redrawn; the reservoir
  is outside the core and costs no time points (4,548 against 4,619 in the short deck).
- **Wrong trim decisions with OUT far from VREF (one cycle a bit, first and second cuts).**
  Symptom: trim_search at tt ended at code 25 for -6 mV (11.59 mV, build/lead/s1_ts_tt) and at code
  23 for +6 mV (1.65 mV); Q read 1 with OUT at 10 mV and 0 with OUT 102 mV above VREF; the same deck
  rerun with Q saved took other steps and decided right (s1_dbg_q, s1_dbg_q2). Cause: CMPCLK was a
  52 ns pulse from the CLK rise to C1, and the controller read Q 5 us later, after the comparator's
  precharge; the two-cycle scheme read Q at the edge where CMPCLK fell. The mechanism (the
  precharge setting the SR latch by the solver's steps) was not caught in a saved waveform. First
  attempt: TRM's opening and RST's closing moved from C1 to the latch window (s1_ts2_tt: code 20 at
  -6 mV): not cured. Fix: CMPCLK stays high from the CLK rise until D1 after the CLK fall, after Q
  has been read (s1_ts3_*: all six searches converge, 0.44 to 1.26 mV). The comparator itself
  still lets a precharge move Q; see signoff/pending (comp_q_hold).
- **Trim code never reset in ngspice runs.** Symptom: TRIM_OUT4 rose only at the first CLK fall
  (6 us). Cause: RST_N is low from time 0, so the code's fall-edge register sees no reset edge, and
  its first fall comes after the release. Fix: the code is also set to 16 at every CLK fall of OFF
  before the synchroniser has passed the release.
- **Self-checking bench, first reset.** Symptom: the code unknown at 7.5 us. Cause: RST_N started at
  0 and no fall had clocked the code yet. Fix: the bench starts with RST_N high, so the first reset
  is an assertion with its edge.
- **Linearity with VREF held stiff through 0 ohm: no figure.** Symptom: the run saved about 350
  points a minute near its end and was stopped after 35.8 CPU minutes (build/lead/s3_lin_stiff).
  Cause not traced. Through 1 mohm, as s2_stiff_ff55 ran the gain deck, the run ends: 0.0132% at tt
  in 59,901 time points (build/lead/v2_lin_stiff_tt).
- **The entry into RUN from OFF at a low common mode: TRM conducts from its VG side.** Symptom:
  .ci/run of 82f46b4, cm bench (TRIM_LOAD high, RUN straight from OFF): 0.819 pC into the VREF pin
  at ss_cold entering at 0 V, 0.317 pC at tt entering at 0.5 V (row vref_charge_reset_cm, 0.1 pC).
  Cause: RST closes onto OUT left at 1.73 V in OFF, then the new SP and SO gates close onto floating
  plates and VG falls to 1.1 to 1.2 V below VREF, about -0.6 V; TRM, its gate at VSS, turns on from
  its VG side and passes about 33 uA from the pin for 40 ns. Fix: TRM as a T-switch, two 8/0.5 in
  series with their middle tied to VREFB by a 1/0.15 nfet on TRMB while TRM is off (0.0002 pC in a
  test copy, build/lead/t1_cm05_tsw; cells/wilrot_reset.spice, 2026-12-25, third session).
- **The T-switch TRM: the pin's charge a RUN cycle rose.** Symptom: with the T-switch and the pin
  dummy at half of one side (4/0.5), vref_charge_run read 1.73 fC at ff_hot and 1.31 fC at tt (limit
  1), all of it in the zero window, the cycles after the entry into RUN (build/lead/v1_gain_*).
  Cause: as TRM opens, the VG side's channel charge on the middle node leaves through the pin side,
  which is still on, so the pin takes about two halves, not one. Fix: the dummy sized on the runs,
  +1.73 fC a cycle at 4 um, +0.51 at 6 and -0.72 at 8 (ff_hot; v1_gain_ff_hot, v2d6_gain_ff_hot,
  v2_gain_ff_hot): 7 um.

## Issue 30: time-outs on slower machines

- **Rows without a value on a slower machine (time-outs fixed; CI time open).** Symptom: .ci/run
  of be8a51a on the machine of 2026-12-27 ended SIGNOFF FAIL, spec 38 of 44: nonlinearity and the
  five cm rows gave no value, the linearity runs and the cm commands having run past their
  60-minute time-outs; every other figure was the landing's. Cause: a core of that machine runs
  these decks about 1.8 times slower, and the long benches start after the 43 gain runs, with 15
  to 17 ngspice on 8 cores, so a linearity run takes 72 to 76 minutes and a cm command (three
  waves of four runs) 93 to 99 in a rerun under a like load; the time-outs sat below CI's own 120 minutes. Fix: `patience = 3`
  in signoff/wilrot.toml, every time-out three times its bench's minutes, above CI's limit. CI on
  such a machine still needs over 130 minutes with the cm decks at chgtol 3e-15 (doc/ci_budget.md,
  "Slower machines" and "chgtol 3e-15 in the cm decks"; ci_time in signoff/pending).
- **Device bypass moves the gain.** Symptom: `.options bypass=1` in the gain deck at tt read gain
  7.4486 against 7.0003 and an OUT offset after trim of 3.55 mV against 0.22 mV
  (build/lead/gb_tt), where a 60 us cut of the same deck had run 15% faster. Cause not traced:
  bypass lets a transistor keep its last evaluation while its voltages move less than the
  tolerances. Not kept (doc/ci_budget.md, "chgtol 3e-15 in the cm decks").
