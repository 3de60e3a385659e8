# CI budget

This page says where CI's time goes, so that you can see what a new bench or row will cost before
you add it. Every figure names its run; all are schematic or extracted transistor runs of ngspice 45,
one thread a run, on the 8-core machine of this project.

## How you measure it

Every whole-circuit deck ends its transient with `rusage all` (benches/probe.inc), so each run.log
carries ngspice's analysis time, time points and iterations, and the controller's image prints
"progress: cycle N" every five cycles. The analysis time is wall time, not CPU: ngspice 45's rusage
gives no CPU figure, and under CI's load the two part (a cm run of the closing CI of 2026-12-25,
fourth session: 881 s of analysis, 545 s of CPU). Only the cm runs' logs carry their CPU, which
benches/cm_sweep.py writes from wait4; CI prints the CPU total of everything that it ran. Tables
below this page's fourth-session section that give "CPU s" from run.log read that analysis time:
near the CPU on a lightly loaded machine, above it under CI's load. Two scripts read them:

    python3 scripts/ci_budget.py build/signoff/wilrot      # a table by bench, from a signoff run
    python3 scripts/cycle_points.py RUN/run.raw            # time points of one run by part of a cycle

## Where a cycle's time goes

Run gain tt (`signoff sim signoff/wilrot.toml gain --corner tt --samples 0`, schematic core with the
first cut's phases block, 33 cycles, the machine lightly loaded): 522 CPU s, 31,272 time points,
139,397 iterations, so 15.8 CPU s and about 950 points a cycle, 4.5 iterations a point and about
3.7 ms of CPU an iteration. scripts/cycle_points.py on the same run (accepted points only):

| cycles | mode | in 1.2 us after the CLK rise | in 1.2 us after the CLK fall | rest |
|---|---|---|---|---|
| 0 to 2, 5, 6 | OFF (before and after reset) | 220 to 270 | 200 to 220 | 13 to 28 |
| 7 to 16 | TRIM | 270 to 430 | 220 to 270 | 12 to 18 |
| 17 to 32 | RUN | 410 to 480 | 330 to 336 | 12 to 30 |

Even an OFF cycle, in which no switch moves, costs about 450 points: the delay chain of the phases
block (starved inverters ramping MIM capacitors, each followed by a slow follower) forces small steps
at both clock edges. In RUN the break adds about 200 points after the rise (OUT slewing open loop,
review case C-1) and the input switches about 120 after the fall.

## Cycles a landing

| bench | runs | cycles a run | cycles |
|---|---|---|---|
| gain (tt, ss_cold, ff_hot and 40 mismatch samples at ss_cold) | 43 | 33 | 1,419 |
| cm (10 common modes at each of 3 corners) | 30 | 22 | 660 |
| linearity | 3 | 60 | 180 |
| trim_search (+6 and -6 mV at 3 corners) | 6 | 22 | 132 |
| model (one transistor rotation pair at tt, and again under its fault) | 2 | 20 | 40 |
| all whole-circuit runs | 84 | | 2,431 |

A cm run one cycle shorter (the common-mode step in cycle 3, the first of RUN, rotations from cycle
5) was tried on 2026-12-24 and taken back: its zero rotation then starts 20 us after RUN begins and
carries more of VREF's relaxation from that entry, and cm_gain_change at ss_cold rose from 0.0426%
to 0.0461% (build/signoff/wilrot of that day), nearer its 0.05% than the numerical error allows.

At 15.8 CPU s a cycle that is about 630 CPU minutes, about 80 minutes on 8 cores: the cycles are
fixed by what the rows read, so the cost a cycle is what must fall.

## What a looser tolerance would buy

Runs gain tt with the extracted core and the committed cells of 2026-12-23 morning, only reltol
changed (configuration copies under build/lead/x):

| reltol | gain_avg | gap_min_ns | time points | CPU s |
|---|---|---|---|---|
| 1e-4 (signed off) | 6.9997 | 164.4 | 31,208 | 512 |
| 3e-4 | 7.0066 | 0.91 | 18,457 | 573 |
| 1e-3 | (no figure: cycle 31 had no VALID fall) | | 7,652 | 317 |

At 3e-4 the gain moves by 0.1%, a fifth of the gain row's margin, a false latch state gives a
0.9 ns gap, and the CPU does not fall (more iterations a point); at 1e-3 the run loses a sampling
edge. reltol stays at 1e-4.

## The closing CI of issue 6

`.ci/run` in a fresh clone on 2026-12-23: 105 minutes of wall time on 8 cores and 802 CPU minutes
(user time of `time bash .ci/run`), against 94 minutes and 696 CPU minutes for the first cut. The
aim of 45 minutes is not met. Table from `python3 scripts/ci_budget.py build/signoff/wilrot` of that
run; ngspice's "analysis time" of each run is its elapsed time, which under CI's load (up to 17
processes on 8 cores while the cm bench ran) is longer than its CPU time:

| bench | runs | cycles | analysis s | time points | iterations | analysis s a cycle | points a cycle |
|---|---|---|---|---|---|---|---|
| gain | 43 | 1428 | 30738 | 1275116 | 5486540 | 21.5 | 893.2 |
| cm | 30 | 666 | 24346 | 636581 | 2724926 | 36.6 | 955.8 |
| linearity | 3 | 181 | 7061 | 176330 | 743285 | 39.1 | 976.4 |
| trim_search | 6 | 133 | 3184 | 112814 | 488701 | 23.9 | 847.0 |

What was cut and what it bought (gain bench, 33 cycles, ss_cold, runs of the phases work,
schematic core): the phases block of own gates (364 transistors, was 510 with kit cells) and the
loop closed through the break took a run from 621 to 526 CPU s (816 to 739 points a RUN cycle);
xtrtol 7 would take it to 386 s but moves the gain by 0.014%, and with chgtol 1e-13 to 249 s but by
0.034%, so neither is kept. The gain deck lost 7 cycles (C-6). Not done yet: fewer time points at
the delay chain's edges (even an OFF cycle costs about 430 points), and the cm bench's 22 cycles a
common mode.

## The integration settings, measured against tighter ones

Runs of 2026-12-23 (second session): one 22-cycle deck at tt (benches/cm.sp with the common mode
stepping 2.0 to 2.5 V in cycle 4, TRIM_LOAD, 8 cycles at Vx = 0 and 8 at 4.088 mV, schematic blocks
with the extracted core), only the integration settings changed (configuration copies under
build/lead/nt; "analysis s" is ngspice's elapsed time, with helpers' runs beside it):

| setting | gain_avg | time points | analysis s |
|---|---|---|---|
| reltol 1e-4, xtrtol 3, trapezoidal (signed off) | 6.9990 | 21,192 | 248 |
| the same, method gear | 6.9997 | 29,823 | 322 |
| xtrtol 5 | 7.0032 | 17,601 | 205 |
| xtrtol 7 | 7.0053 | 15,197 | 188 |
| xtrtol 1 (three times tighter) | 7.0003 | 30,777 | 277 |
| reltol 1e-5 (ten times tighter) | 6.9995 | 45,663 | 449 |

The two tighter runs agree with the signed-off setting within 0.013% and 0.005%: that is a tenth of
the gain row's 0.4% (R-11), but not a tenth of the cm row's 0.05%, whose ten runs a corner each
carry this much. xtrtol 5 and 7 would save 17% and 24% of the time and move the gain by 0.06% and
0.09%, more than a tenth of the gain row; gear costs more. None is kept: the 45-minute aim is not
reached by the solver's settings.

A breakpoint 20 ns ahead of every CLK edge (benches/rig.inc, C-5) costs 3% more time points
(mismatch sample 24 at ss_cold: 30,622 against 29,745).

## Where a run's CPU goes inside ngspice

Run gain tt of 2026-12-23 evening (`signoff sim signoff/wilrot.toml gain --corner tt --samples 0`,
extracted core, the T-switch reset cell, the machine otherwise idle; `rusage all` in its run.log):
370.7 s of analysis, of which 261.6 s loading the devices (71%), 52.2 s factoring (14%), 12.4 s
solving (3%) and 10.7 s on truncation error (3%); 31,494 time points, 23,033 accepted and 8,460
rejected, 133,108 iterations. The matrix has 5,127 equations for about 940 transistors: the kit's
transistor models carry a body-resistance network (rbodymod 1, five 50-ohm resistors and three
internal nodes a transistor), which you cannot change from a deck without simulating other models
than the kit's, so it stays.

The rejected points are all rejected on truncation error, not on Newton failures: the same run with
itl4 15, 30 and 100 (configuration copies under build/lead/i15, i30, i100) gave the same 31,494
points and 133,108 iterations to the last digit. Raising the iteration limit buys nothing.

The points of a RUN cycle (cycle 20 of the same run, accepted points in 40 ns bins) sit in two
bursts after each CLK edge: about 200 in the first 80 ns (the clock ramp, the first stages of the
non-overlap chain and the switches that open) and about 150 from 160 to 280 ns (the switches that
close); an OFF cycle has about 100 and 70 in the same bursts. Fewer points would need fewer
separate switching events an edge or a looser tolerance, and the looser tolerances are measured
above.

## The phases block's third cut (2026-12-24)

A cycle's points are not spread evenly over the circuit: read against the node voltages of a run
with every node saved (build/lead/prof and build/lead/h/x4all; each accepted point counted for the
node whose slope changed most at it, a rough attribution), an OFF cycle spent all of its 440 points
in the phases block's delay chain, and a RUN cycle about 370 of its 805 there, about 215 in the
core's shifters and switches and about 110 in the reset cell's late copy of RST (its two L = 6 um
inverters). Three changes were measured on one short deck, `build/lead/h`: the gain deck cut to
92 us with TRIM_LOAD code 16 (three OFF cycles, then six of RUN), tt, the schematic blocks with the
extracted core, run with signoff's own start-up file (without it, xtrtol falls to 1 and a RUN
cycle costs 1,160 points):

| variant | points an OFF cycle | points a RUN cycle | time points | iterations | OUT - VREF at code 16 |
|---|---|---|---|---|---|
| as landed (x0) | 440 | 805 | 9,038 | 37,806 | 0.026 mV |
| chain idle in OFF (x2) | 69 | 805 | 7,523 | 31,178 | 0.027 mV |
| and one starved stage a delay (x4, a first version of the cells now committed) | 69 | 725 | 6,820 | 28,743 | 0.029 mV |
| and RST's OUT side on the phases block's RX, 55 ns late (x5, not kept) | 69 | 677 | 6,364 | 27,256 | 0.144 mV |
| the late copy's inverters at L = 0.15 um (x1, not kept) | 440 | 765 | 8,786 | 36,526 | 0.136 mV |

The first two are in cells/wilrot_phases.spice now (doc/blocks.md). The last two move the charge
that RST leaves on VG, which the trim does not see (rows trim_residual and trim_residual_gain, 1.27
and 1.12 mV of their 1.5 mV at ff_hot), so they stay out until a trim-residual run at every corner
backs them.

The whole gain deck (33 cycles, `signoff sim signoff/wilrot.toml gain --corner C --samples 0`,
three corners at once, build/lead/g2_*), before and after:

| corner | time points | iterations | analysis s | gain_avg | gap_min_ns |
|---|---|---|---|---|---|
| tt | 31,494 -> 26,182 | 133,108 -> 112,237 | 349 -> 251 | 6.9993 -> 6.9993 | 174.9 -> 152.4 |
| ss_cold | 31,837 -> 26,537 | 133,507 -> 113,603 | 372 -> 267 | 7.0005 -> 7.0005 | 251.9 -> 247.8 |
| ff_hot | 30,823 -> 25,347 | 130,401 -> 107,893 | 366 -> 256 | 6.9996 -> 6.9990 | 153.7 -> 124.3 |

A RUN cycle now costs about 725 points, a TRIM cycle 390 to 590 and an OFF cycle 70 to 90.

Runs share the machine's caches: eight copies of the 92 us deck at once took 105 to 125 CPU s each
against 95 s alone (build/lead/h/p1 to p8), 19% more on average, so a landing's CPU total is about
a fifth above the sum of its runs alone.

## The closing CI of 2026-12-23 evening

`.ci/run` in a fresh clone of 8736d06 (the same benches as issue 7's closing CI, rst_leakage's
bench at abstol 1 fA): 4,482 s of `make test`, 74.7 minutes of wall time on 8 cores, SIGNOFF PASS on
signoff/wilrot.toml (spec 28 of 28 in 4,067 s, faults 3 of 3 in 334 s) and on
signoff/wilrot_core.toml (2.8 minutes on one core in a run of the same evening, build/lead/core_run).
Its CPU total printed 0: `times` ran in a pipe, whose subshell has no children of its own. .ci/run
now writes `times` to a file from its own shell and fails if the total reads 0, so the next CI
prints the CPU total; this run's is not known. The aim of 45 minutes is not met (signoff/pending,
ci_time).

## The closing CI of 2026-12-24

`.ci/run` in a fresh clone of 8e1a51d with an empty HOME, 02:25 to 03:36: `make test` 4,228 s,
70.5 minutes of wall time and 522 CPU minutes (CI's own print) on 8 cores, SIGNOFF PASS on
signoff/wilrot.toml (spec 28 of 28 in 3,959 s, faults 3 of 3 in 251 s) and on
signoff/wilrot_core.toml (run beside it on two cores since this issue: spec in 54 s, faults in
87 s, done before the whole amplifier's gain runs were). Against the landing of 2026-12-23 (74.7
minutes) and issue 7's closing CI (82 minutes, 603 CPU minutes) the CPU fell by 13%, the wall time
by 6%: the 43 gain runs take the first half hour, and the three cm commands (four ngspice each in
one of signoff's slots) and the three 60-cycle linearity runs start only after them, so the last
quarter of the run has 12 to 18 ngspice on 8 cores. The aim of 45 minutes is not met
(signoff/pending, ci_time). What would reach it next: a RUN cycle below about 500 points (the
reset cell's late copy of RST costs about 50 and the delay chain about 300 of its 725), and the
long commands started first.

## The fifth attempt (2026-12-24, second session)

The landing of the first session of 2026-12-24 took 81.5 minutes in CI (4,889 s) and 70.5 in its
closing run: the time is set by the CPU, since eight cores stayed busy (522 CPU minutes in 66
minutes of signoff's spec stage), so only fewer iterations or fewer cycles shorten it.

A cycle's points, read again (build/lead/h2: the 92 us deck of the third cut, tt, the committed
cells, every node saved over cycles 8 and 9; each accepted point counted for the node whose
voltage left its linear extrapolation most): a RUN cycle spends its points in eight bursts, four a
clock edge. After the rise: the CLK edge (about 60 points: CLK, CKB, C0, VALID, the controller's
buffers), C1 (about 120: the enables, the shifters, RST, then the reset cell's late copy of RST),
the latch window (about 35) and C2 (about 115: the new unit's gates, the plates, the OTA). After
the fall: the CLK edge with RST opening (about 55), the late copy opening RST's OUT side 28 ns
later (about 55), C1 (about 85, SP opening) and C2 (about 75, SN and SO closing). A TRIM cycle
spends about 330 of its 590 points in the phases block's chain and about 150 in the reset cell.
Variants measured on the same deck (points a RUN cycle; OUT - VREF at code 16, which the trim does
not see):

| variant | points a RUN cycle | OUT - VREF at code 16 |
|---|---|---|
| as committed (x0) | 717 | 0.027 mV |
| the followers of D1 and D2 at L = 0.15 um (v1) | 708 | 0.027 mV |
| the late copy's inverters at L = 2 um (v2) | 704 | 0.100 mV |
| the late copy one inverter from RSTB (v3) | 707 | 0.144 mV |
| trapezoidal damping, xmu 0.49, 0.45, 0.4 (no design change) | 723 to 726 | 0.024, 0.007, -0.014 mV |
| 30 fF on each latch's Q and QB (c30) | 735 | 0.027 mV |
| and the latch window on the enables alone (c30w) | 695 | 0.027 mV |

None of the first five buys more than 2%. The last merges the window's burst into C1's, but the
whole gain bench then showed 17 to 25 ns SO pulses at tt and ss_cold (notes/failures.md), so it is
not kept. RST's OUT side opened by the phases block's RX (the x5 variant of the third cut, merging
the late copy's burst into C1's at the fall), run on the whole gain bench at the three corners,
took 4.5 to 6.9% of the time points off (24,891, 25,357 and 24,027) with gains unchanged, but moved
the OUT offset that the trim does not see: trim_residual_gain 1.12 -> 1.31 mV and trim_residual at
ff_hot 1.27 -> 1.46 mV (+6 mV) and 0.97 -> 1.16 mV (-6 mV), against 1.5; not kept.

Kept: the Miller fault reruns only a bench without the transistor rotation (model_blocks, about 75 s
alone, where the model bench took four minutes at the end of every CI, one core busy); the 30 fF on
each latch's QB against the false latch states (review case C-5) costs 1.8% more time points.

Two closing runs in a fresh clone that evening: of 4ebdd11, 64.2 minutes of wall time for the
whole `.ci/run` and 495 CPU minutes (user time), spec stage 3,759 s, faults 61 s (251 before), ended
SIGNOFF FAIL on the loop bench's operating point at ss_cold (the reset cell's diode construct, taken
back); of 4007960, 64.3 minutes and 492 CPU minutes, spec stage 3,767 s, failed on row
false_gate_pulses (one pulse in sample 11), wilrot_core PASS,
now listed in signoff/pending.

What stands between this design and 45 minutes, by the same counts: a RUN cycle's eight bursts are
each a switching event that the function needs, at 55 to 120 points; the cycles are fixed by the
rows (16 RUN cycles for a rotation pair, ten for the trim's five bits, 40 mismatch runs, ten common
modes at three corners); the iterations a point (4.3) and the CPU an iteration (about 3.5 ms for
about 900 transistors with the kit's body-resistance network) are the solver's. A 40% cut needs the
architecture to change: one clock cycle a trim bit (13% of a gain run), the reset cell's OUT side
timed from an existing edge with the OUT offset that the trim cannot see brought down first (6%),
fewer separately timed events in the phases block; or fewer transistor cycles in the rows.

## The sixth attempt (2026-12-24, third session)

The gain deck lost its RUN segment at code 16 and the second reset (benches/gain.sp, 33 -> 29
cycles): the offset before trim is now read in phi1 of the trim's first cycle, where the OTA is in
unity feedback through RST at code 16 (doc/benches.md). Runs `signoff sim signoff/wilrot.toml gain
--corner ss_cold,tt,ff_hot --samples 0` (build/signoff/wilrot.sim.gain, schematic blocks with the
extracted core), against the whole gain deck of the third cut above:

| corner | time points | analysis s | gain_avg | gap_min_ns | out_offset_after_mv |
|---|---|---|---|---|---|
| tt | 26,182 -> 24,169 | 251 -> 215 | 6.9993 -> 6.9983 | 152.4 -> 152.3 | 0.656 |
| ss_cold | 26,537 -> 24,404 | 267 -> 228 | 7.0005 -> 6.9997 | 247.8 -> 247.8 | 0.646 |
| ff_hot | 25,347 -> 23,915 | 256 -> 215 | 6.9990 -> 7.0003 | 124.3 -> 124.3 | 1.118 |

The gain runs are about 57% of a landing's time points (the closing run of 4007960), so this takes
about 4% off the whole. The gains moved by 0.01 to 0.02%: the trim now starts from OFF rather than
from a RUN segment and a reset, so VREF carries another history into the rotation.

## What issue 18 adds (2026-12-24, fourth session)

Runs `signoff sim signoff/wilrot.toml gain --corner tt,ss_cold,ff_hot --samples 0` before and after
(build/lead/base_tt of the committed cells, and build/lead/pace3 with the pacer of benches/rig.inc
and the latches' 30 fF taken out; schematic blocks with the extracted core):

| corner | time points before | after | analysis s after | gain_avg after |
|---|---|---|---|---|
| tt | 24,169 | 25,715 (+6.4%) | 337 | 6.9983 (6.9983) |
| ss_cold | 24,404 | 25,654 (+5.1%) | 331 | 6.9997 (6.9997) |
| ff_hot | 23,915 | 25,127 (+5.1%) | 321 | 7.0003 (7.0003) |

(the "before" points of ss_cold and ff_hot are those of the sixth attempt above; the analysis
seconds of pace3 ran beside six other runs.) The pacer costs about 7% of a whole-circuit run's
points and the 30 fF gave back 1.8%: about 5% of every whole-circuit run, some 20 CPU minutes of a
landing. The other choices measured on mismatch sample 11's deck at ss_cold (build/lead/s11): chgtol
1e-15 for the whole deck, 48,984 points against 27,333 (+79%); xmu 0.4, 27,302 (no cost, but it
only moves the steps; it does not bound them).

The phases bench now runs in CI, since rows read it (E-2): 245 us of the block with its real
loads at three corners, a few CPU minutes a corner, on three of the eight cores beside the
whole-circuit runs. The rows short_pulses and break_before_make_samples read runs that CI already
makes. The second 40-sample draw of E-1 (--seed 3) runs outside CI, once.

## E-1's latch in place of the pacer (2026-12-25)

Runs `signoff sim signoff/wilrot.toml gain --corner tt,ss_cold,ff_hot --samples 0` with the latch
of 150 fF and long hold devices and no pacer (build/lead/e2g_*), against the pacer and the strong
latch (build/lead/pace3); schematic blocks with the extracted core:

| corner | time points with the pacer | with the new latch | gain_avg | gap_min_ns |
|---|---|---|---|---|
| tt | 25,715 | 25,009 (-2.7%) | 6.9982 (6.9983) | 152.3 (152.4) |
| ss_cold | 25,654 | 25,850 (+0.8%) | 6.9996 (6.9997) | 247.8 (248.2) |
| ff_hot | 25,127 | 24,665 (-1.8%) | 7.0003 (7.0003) | 124.3 (124.3) |

The latch's storage costs about 4% of a gain run against the rig with neither (24,169, 24,404 and
23,915 points before issue 18). In the tt run of a first cut with one hold nfet and the pacer
(build/lead/e1g_tt), all 670 accepted points it added fall 150 to 300 ns after the CLK rise, in
the latch window, where a write swings about 240 fC of storage charge against chgtol's 10 fC (the
likely cause; not traced further). The pacer it replaces cost about 5 to 6%. Net, a whole-circuit run takes
about 1% fewer points than at the last landing. The second 40-sample draw (--seed 3) ran outside
CI, once, as before.

## The closing CI of 2026-12-25

.ci/run in a fresh clone of 158b3f1 with an empty HOME, 02:28 to 04:02, alone on the machine:
make test took 5,323 s (88.7 minutes) of wall time and 679 CPU minutes; spec 5,229 s, SIGNOFF PASS
on both configurations. That is 157 CPU minutes over the closing run of 4007960 (492). Priced
above: chgtol 1e-15 in the cm decks (about 37) and the phases bench at three corners (about 15);
the gain runs take about 1% fewer points than with the pacer. The rest is not traced. In its cm
stage the machine ran twelve cm decks beside the trim search and the phases bench (load 15 to 16
on 8 cores), so part of it may be contention, which this run does not separate.

## What issue 19 adds and pays (2026-12-25, second session)

Cycles a landing, before and after (runs as in "Cycles a landing"; the gain deck was 29 cycles
since the sixth attempt):

| bench | runs before -> after | cycles a run before -> after | cycles before -> after |
|---|---|---|---|
| gain (3 corners, 40 samples) | 43 -> 43 | 29 -> 25 | 1,247 -> 1,075 |
| cm | 30 -> 32 (CM = VDDH at tt and ff_hot) | 22 | 660 -> 704 |
| trim_search | 6 | 22 -> 18 | 132 -> 108 |
| linearity, model | 5 | as before | 220 |
| all | 84 -> 86 | | 2,259 -> 2,107 |

- Paid: the trim at one cycle a bit (DONE at the 9th rise, not the 13th) takes four cycles from
  every gain and trim_search run: 196 cycles a landing. A gain run at tt took 22,479 time points
  against 25,009 (build/lead/s1_gain3_tt against s1_gain_before_tt), 10% fewer.
- Added: the cm sweep's CM = VDDH run at tt and ff_hot, 44 cycles; the 5.5 V run at ff_hot took
  384 s, the longest of its corner (build/lead/s3_cm_ff_hot). cm_sweep.py starts the highest
  common modes first, so the longest runs do not start last.
- The reservoirs on the input pins cost no time points (4,548 against 4,619 in an 8-cycle deck at
  ff_hot, build/lead/d2c4 against d2x); the followers add 10 transistors and two nodes on wells.
- Net: 152 fewer whole-circuit cycles, about 7% of the landing's cycles; at 15.8 CPU s a cycle,
  about 40 CPU minutes. The closing CI's figures are below.

## The cm runs' numerics (D-4)

The review read the cm figure at ss_cold as 0.0426% in CI (reltol 1e-4) and 0.0350% at reltol 1e-5:
the setting's own error, 0.008%, was a sixth of the 0.05% row, where R-11 asks for a tenth (0.005%).
Runs of 2026-12-24 evening, ss_cold, schematic blocks with the extracted core, all on the cells and
rig of 0dbb02e (before the rig's pacer of e80e5a1, with the 30 fF on each latch's QB): the cm sweep
through a configuration copy that includes signoff/wilrot.toml and passes `--options` to
benches/cm_sweep.py (build/lead/h3.toml), and the committed setting as the same decks without the
line, in plain ngspice (build/lead/h3_cm_base). Each level's gain, read as cm_sweep.py reads it:

| CM V | committed (reltol 1e-4, chgtol 1e-14) | chgtol 1e-15 | tight (reltol 1e-5, chgtol 1e-15) | committed - tight | chgtol 1e-15 - tight |
|---|---|---|---|---|---|
| 0.0 | 6.997362 | 6.997281 | 6.997292 | +0.0010% | -0.0002% |
| 0.5 | 6.997223 | 6.997245 | 6.997257 | -0.0005% | -0.0002% |
| 1.0 | 6.998244 | 6.998166 | 6.998146 | +0.0014% | +0.0003% |
| 1.5 | 6.999102 | 6.998973 | 6.999008 | +0.0013% | -0.0005% |
| 2.0 | 6.999755 | 6.999649 | 6.999679 | +0.0011% | -0.0004% |
| 2.5 | 6.999796 | 6.999693 | 6.999722 | +0.0011% | -0.0004% |
| 3.0 | 6.999780 | 6.999745 | 6.999725 | +0.0008% | +0.0003% |
| 3.5 | 6.999800 | 6.999716 | 6.999731 | +0.0010% | -0.0002% |
| 4.0 | 6.999786 | 6.999696 | 6.999740 | +0.0007% | -0.0006% |
| 4.5 | 6.999755 | 6.999688 | 6.999701 | +0.0008% | -0.0002% |
| gain_change_pct | 0.03683% | 0.03572% | 0.03547% | +0.00136 points | +0.00025 points |

(build/lead/h3_cm_base, h3_cm_chg15 and h3_cm_tight.)

On these cells both settings meet R-11's tenth: the committed one within 0.0014% at every level and
by 0.0014 on the figure (a 37th of the row), chgtol 1e-15 within 0.0006% and by 0.0003. The
committed setting's error on the figure was 0.008 in the review's runs (the CI of 8e1a51d against
its rerun at reltol 1e-5) and 0.0014 on these: it
moves with the cells, as a latch state did in E-1, so it is not dependably under a tenth. The cm
decks carry a chgtol below the default (OPTIONS in benches/cm_sweep.py; 3e-15 now, "chgtol 3e-15 in
the cm decks" below) and the configuration's reltol 1e-4 stays.
The default chgtol, 1e-14 C, is a floor under the charge that the truncation test scales by reltol;
a logic node of a few fF holds a few fC, under that floor.

What it costs, a run (means of the ten runs of each sweep):

| setting | time points | accepted | rejected | iterations |
|---|---|---|---|---|
| committed | 30,089 | 21,924 | 8,165 | 109,439 |
| chgtol 1e-15 | 37,176 (+23.6%) | 26,654 | 10,522 | 130,105 (+18.9%) |
| tight | 75,306 (2.50 x) | 55,468 | 19,838 | 293,517 (2.68 x) |

The sweeps ran under different loads (the load average rose from about 1 to 15 over the chgtol
sweep and stayed at 11 to 17 over the committed one, with other designers' runs beside them), so
their CPU seconds are not compared:
the chgtol sweep took 466 CPU s a run (4,670 s for the whole command), 3.6 ms an iteration, and the
committed runs 708 s a run under the heavier load. chgtol 1e-15 adds about 24% time points and 19%
iterations a run. For a landing, three corners of ten runs, that is about 210,000 time points and
620,000 iterations more, about 37 CPU minutes at 3.6 ms an iteration: about 7% of the closing CI's
522 CPU minutes, and about a fifth more CPU for each cm command. The other two corners were
not run at the new setting; the figures above assume that they cost alike. The tight setting costs
2.5 times the committed one's time points and 2.7 times its iterations (1,115 CPU s a run).

reltol 5e-5 and fewer runs a sweep were not measured: chgtol alone meets the bound below 40% of the
bench's CPU. A sweep that steps through several levels in one run would read the low levels later
in VREF's recovery from the entry into RUN, which is what the low levels of this structure read
(notes/failures.md, cm bench), so it would change the figure, not only its cost. The pacer of e80e5a1
bounds the step after each CLK edge and may change the numerical error; the sweeps have not been
rerun on it.

## TRM as a T-switch (2026-12-25, third session)

The T-switch TRM of D-3 (doc/design_review.rst, issue 19) adds three transistors and one node to
the reset cell and no cycles to any run. Its cost in time points was not measured on its own: the
design runs beside it ran under loads of 10 to 15 on 8 cores.

The closing run of this session (.ci/run in a fresh clone of bbc8ba9, from 14:19, alone but for
make model-records from 15:58) ran on a machine about half as fast as the one of the runs above:
a gain run took 692 to 783 s of ngspice time with eight at once (tt: 22,445 time points, 94,605
iterations, 7.3 ms an iteration, against 3.7 ms lightly loaded and about 5.6 ms under CI's load in
issue 6), so the 43 gain runs alone took until about 15:45. The three 60-cycle linearity runs and
the three cm commands (four ngspice each) started only after them, ran with 15 to 17 ngspice on
8 cores, and the linearity runs (at cycle 55 of 60) and the cm commands of tt and ss_cold reached
their 60-minute time-outs at about 16:22: SIGNOFF FAIL on time-outs, not on a figure (spec 38 of
44 items in 8,502 s, the six failed being nonlinearity and the five cm rows; faults 3 of 3;
wilrot_core SIGNOFF PASS; make test ended at 16:44, so CI printed no CPU total). The cause is the runs' cost; the time-outs were
then 60 minutes (what they are now: "Slower machines" below). On such a machine
a whole run takes over two hours; the tail, the long commands starting after the gain runs, is
what a reordering would shorten, and the cycles a landing are what must fall. In that run the
benches started in the order of the first rows that read them, the locked rows first: gain,
linearity, cm, trim, loop, startup, model, logic, flow, noise, then the project's own (phases,
trim_search); the bench blocks' order in signoff/wilrot.toml did not set it (trim, loop and
startup stand before gain there). So the long linearity and cm commands cannot be started ahead
of the gain runs by the project's configuration; that start order was read from the run folders'
times, not from signoff's documentation.

## The closing CI of 2026-12-25, fourth session

.ci/run in a fresh clone of d3aed4b with an empty HOME, 19:04 to 20:34, alone on the machine: make
test took 5,436 s (90.6 minutes) of wall time and 687 CPU minutes; spec 5,341 s; SIGNOFF PASS on
both configurations. The cells, benches and rows are those of the third session's closing run
(bbc8ba9), which reached its time-outs on a machine about half as fast. This machine ran a gain run
at tt alone (`make sim`, the same day) in 220 s of CPU: 95,094 iterations, 2.3 ms an iteration.

scripts/ci_budget.py on the run (build/signoff/wilrot of the clone):

| bench | runs | cycles | analysis s (wall) | CPU s | time points | iterations | iterations a cycle | points a cycle |
|---|---|---|---|---|---|---|---|---|
| gain | 43 | 1084 | 16329 | not in the logs | 1017682 | 4341946 | 4007 | 939 |
| cm | 32 | 710 | 35325 | 18506 | 1177619 | 4141867 | 5830 | 1658 |
| linearity | 3 | 181 | 6907 | not in the logs | 181353 | 762237 | 4221 | 1004 |
| trim_search | 6 | 109 | 3131 | not in the logs | 93133 | 396060 | 3627 | 853 |
| model | 1 | 20 | 759 | not in the logs | 18556 | 77444 | 3834 | 919 |
| all | | | 62449 | | | 9719554 | | |

- The cm bench took 18,506 CPU s (308 minutes), 45% of the run's 687 CPU minutes, for 33% of its
  whole-circuit cycles: 5,830 iterations a cycle against the gain bench's 4,007. chgtol 1e-15 (D-4)
  accounts for about 19% more iterations; the rest is not traced. Each cm run took 457 to 652 CPU s
  (ss_cold 544 to 652, tt 542 to 599, ff_hot 457 to 581; the runs at 0 to 1.0 V the cheapest at
  each corner), about 4.5 ms an iteration under that load.
- CPU is the bound: 687 CPU minutes over 90.6 minutes is 7.6 cores on average. Reordering would
  not bring the run under 75 minutes; about 125 CPU minutes must go, and the cm bench is where they
  are.
- Timeline (the run folders' file times): the last gain run ended at 19:46; the linearity runs
  ran from about 19:37 to 20:11 to 20:14, the trim-search runs ended 20:20 to 20:28, and the cm
  commands ended at 20:29 (tt), 20:31 (ss_cold) and 20:33 (ff_hot), with 15 to 17 ngspice on 8
  cores until about 20:20. The ff_hot cm command (19:44 to 20:33, its 11 runs in waves of four,
  four and three) came within 11 minutes of its 60-minute time-out.

## What chgtol 1e-15 costs on today's cells (2026-12-25, fourth session)

The cm run at tt, 2.5 V (from 2.0 V) of the closing CI, cut to its first nine cycles (tstop 92 us),
run alone on the machine with and without the cm decks' `.options chgtol=1e-15`, the
configuration's init (xtrtol 3, one thread) in the folder's .spiceinit (build/lead/cmx/chg and
nochg):

| setting | time points | accepted | iterations | CPU s | accepted points a RUN cycle, after the rise / after the fall |
|---|---|---|---|---|---|
| chgtol 1e-15 (committed) | 12,481 | 9,044 | 43,504 | 103.5 | 733 to 741 / 529 to 535 |
| default chgtol (1e-14) | 7,222 | 5,308 | 30,143 | 73.7 | 405 to 433 / 307 to 315 |

With the setting the copy gave the same points a cycle as the CI's run (735 / 531). Without it a cm
RUN cycle costs what a gain-bench RUN cycle costs (405 / 308). On today's cells chgtol 1e-15 adds
73% of time points, 44% of iterations and 41% of CPU a cm run, where "The cm runs' numerics" above
measured 24% and 19% on the cells of 0dbb02e. Over the landing's 32 cm runs that is about 90 of the
closing CI's 687 CPU minutes. The setting is there for R-11 (the cm figure's numerical error under
a tenth of its row); whether the default setting meets that on today's cells is what a cheaper cm
bench needs first (below).

### R-11 on today's cells: the default chgtol misses

The cm sweep at ss_cold three ways, each through benches/cm_sweep.py with `--options` on the CI's
netlist and header (build/lead/acc_def with no options, acc_tight with `chgtol=1e-15 reltol=1e-5`),
against the CI's own sweep (chgtol 1e-15); the gain at each level as cm_sweep.py reads it:

| CM V | committed (chgtol 1e-15) | default chgtol | tight (reltol 1e-5, chgtol 1e-15) | committed - tight | default - tight |
|---|---|---|---|---|---|
| 0 | 6.999404 | 6.999635 | 6.999570 | -0.0024% | +0.0009% |
| 0.5 | 6.999638 | 6.999604 | 6.999643 | -0.0001% | -0.0005% |
| 1 | 6.999708 | 7.000060 | 6.999672 | +0.0005% | +0.0056% |
| 1.5 | 6.999718 | 7.000011 | 6.999638 | +0.0011% | +0.0053% |
| 2 | 6.999719 | 7.000061 | 6.999647 | +0.0010% | +0.0059% |
| 2.5 | 6.999722 | 7.000054 | 6.999639 | +0.0012% | +0.0059% |
| 3 | 6.999713 | 7.000041 | 6.999654 | +0.0008% | +0.0055% |
| 3.5 | 6.999722 | 7.000059 | 6.999673 | +0.0007% | +0.0055% |
| 4 | 6.999714 | 7.000084 | 6.999647 | +0.0010% | +0.0063% |
| 4.5 | 6.999719 | 7.000050 | 6.999661 | +0.0008% | +0.0056% |
| cm_gain_change | 0.00454% | 0.00686% | 0.00147% | +0.0031 points | +0.0054 points |
| vref_charge_run_cm | 0.0021 fC | 0.2368 fC | 0.0016 fC | +0.0004 | +0.2352 |
| vref_charge_reset_cm | 0.00026 pC | 0.00034 pC | 0.00025 pC | | |

Runs a sweep, means of ten: default 22,023 time points, 93,177 iterations, 321 CPU s; committed
(CI's runs) 39,305 points and 138,718 iterations; tight 80,672 points, 316,221 iterations, 1,087
CPU s (the machine loaded 8 to 14).

- The default setting misses R-11's tenth at ss_cold on the cm figure (0.0054 points against
  0.005) and by far on vref_charge_run_cm (0.235 fC of a 1 fC row). At tt its cm figure moves from
  0.0017% to 0.0100% (+0.0083 points) and at ff_hot from 0.0129% to 0.0130% (cm_to_vddh 0.0401% to
  0.0448%), against the CI's sweeps (build/lead/acc_def_tt and acc_def_ff_hot; no tight run at those
  corners). So the default does not serve the cm decks; a middle setting is below.
- The committed setting meets the tenth at ss_cold: +0.0031 points on a 0.05% row.
- The step at CM 0 V (cm_low_cm_rise) is mostly the solver's at ss_cold: -0.0045% against the
  levels above in the committed run, -0.0010% in the tight one.

The gain deck at tt with chgtol 1e-15 added (build/lead/gchg_tt, the CI's run.sp with the line
added): gain 6.99965 against 7.00031 (-0.0094%), vref_charge_run 0.142 fC against 0.141 (the zero
window's figure in both), vref_charge_reset 0.0638 against 0.0727 pC, for 40,184 time points and
141,855 iterations against 22,445 and 95,094. The tenth of each row that reads the gain bench's
gain is wider than that 0.0094% (the gain row's 0.04%, model_agreement's 0.01%), so the gain deck
keeps the default; gain_sigma's samples were not rerun at this setting.

### A middle setting at tt: chgtol 3e-15

The cm sweep at tt four ways (the CI's sweep, chgtol 1e-15; build/lead/acc_c3_tt at chgtol 3e-15;
acc_def_tt at the default; acc_tight_tt at reltol 1e-5 with chgtol 1e-15), the gain at each level
as cm_sweep.py reads it:

| CM V | committed (chgtol 1e-15) | chgtol 3e-15 | default chgtol | tight | committed - tight | 3e-15 - tight | default - tight |
|---|---|---|---|---|---|---|---|
| 0 | 6.999478 | 6.999641 | 6.999702 | 6.999611 | -0.0019% | +0.0004% | +0.0013% |
| 0.5 | 6.999587 | 6.999615 | 6.999587 | 6.999598 | -0.0001% | +0.0002% | -0.0001% |
| 1 | 6.999566 | 6.999659 | 7.000259 | 6.999567 | -0.0000% | +0.0013% | +0.0099% |
| 1.5 | 6.999570 | 6.999641 | 7.000286 | 6.999623 | -0.0008% | +0.0003% | +0.0095% |
| 2 | 6.999577 | 6.999637 | 7.000278 | 6.999658 | -0.0012% | -0.0003% | +0.0088% |
| 2.5 | 6.999580 | 6.999614 | 7.000274 | 6.999648 | -0.0010% | -0.0005% | +0.0089% |
| 3 | 6.999570 | 6.999607 | 7.000229 | 6.999637 | -0.0010% | -0.0004% | +0.0085% |
| 3.5 | 6.999542 | 6.999607 | 7.000237 | 6.999621 | -0.0011% | -0.0002% | +0.0088% |
| 4 | 6.999592 | 6.999629 | 7.000038 | 6.999659 | -0.0010% | -0.0004% | +0.0054% |
| 4.5 | 6.999598 | 6.999644 | 7.000282 | 6.999666 | -0.0010% | -0.0003% | +0.0088% |
| 5 | 6.999444 | 6.999499 | 7.000146 | 6.999515 | -0.0010% | -0.0002% | +0.0090% |
| cm_gain_change | 0.00172% | 0.00075% | 0.00998% | 0.00141% | +0.0003 points | -0.0007 points | +0.0086 points |
| cm_to_vddh | 0.00220% | 0.00228% | 0.00998% | 0.00216% | +0.0000 points | +0.0001 points | +0.0078 points |
| vref_charge_run_cm | 0.0037 fC | 0.0119 fC | 0.1351 fC | 0.0015 fC | +0.0022 | +0.0104 | +0.1336 |
| vref_charge_reset_cm | 0.00039 pC | 0.00045 pC | 0.00049 pC | 0.00039 pC | -0.000001 | +0.00006 | +0.00010 |

Means a run: chgtol 3e-15 28,571 time points and 106,642 iterations; committed (the CI's runs)
36,310 and 127,159; default 20,917 and 88,192; tight 77,375 and 301,406. At tt, chgtol 3e-15 keeps
every cm row's error within a tenth of its row (0.0007 points of 0.05%, 0.010 fC of 1 fC) for 16%
fewer iterations and 21% fewer time points than the committed setting: about 50 CPU minutes a
landing if the other corners agree.

At ss_cold (build/lead/acc_c3_ss_cold against the tight sweep acc_tight) chgtol 3e-15 reads
cm_gain_change 0.00402% (+0.0026 points against tight, where the committed setting is +0.0031),
vref_charge_run_cm 0.0070 fC (+0.0053), vref_charge_reset_cm 0.00027 pC, every level within
0.0007% of tight but 0 V (-0.0023%, as the committed setting's -0.0024%), for 30,360 time points and
113,408 iterations a run against the CI's 39,305 and 138,718 (18% fewer iterations). At ff_hot
(build/lead/acc_c3_ff_hot) it was run against the CI's sweep only, with no tight sweep: levels
-0.0026% to +0.0016% from the CI's, cm_gain_change 0.0117% (CI 0.0129%), cm_to_vddh 0.0416% (CI
0.0401%), vref_charge_run_cm 0.039 fC (CI 0.035), 103,217 iterations a run against 123,266 (16%
fewer).
The sweep at ff_hot against a tight one, and the CI that ran the setting, are in "chgtol 3e-15 in
the cm decks" below.

## The closing CI of 2026-12-26 (issue 27)

.ci/run in a fresh clone of ba95525 with an empty HOME, 12:33 to 14:01, alone on the machine: make
test took 5,251 s (87.5 minutes) of wall time and 668 CPU minutes; spec 5,118 s; SIGNOFF PASS on
both configurations. Issue 27 changed only two figures of the trim bench (about 4 s a corner), so
it adds nothing to price. scripts/ci_budget.py reads the same time points and iterations in every
bench as the fourth session's run (d3aed4b), to the count; the cm bench took 17,196 CPU s (287
minutes) against 18,506. A second fresh-clone run of 16f36ca (the same benches, 14:07 to 15:37)
took 89.7 minutes and 691 CPU minutes, so the 19 to 23 CPU minutes between these runs are the
machine's spread, not the design's.

## Slower machines (2026-12-27, issue 30)

.ci/run in a fresh clone of be8a51a with an empty HOME, on the machine of 2026-12-27 (8 cores),
alone on it until its faults stage, 09:05 to 11:23: SIGNOFF FAIL on signoff/wilrot.toml, spec 38 of
44 items in 8,062 s. The six items that failed gave no value: the linearity runs (row nonlinearity;
the stretch row nonlinearity_stretch was not measured either) and the cm commands (rows
cm_gain_change, cm_to_vddh, vg_excursion_cm, vref_charge_reset_cm and vref_charge_run_cm) had not
finished after their 60-minute time-outs. Faults 3 of 3 passed and wilrot_core SIGNOFF PASS; make
test failed at the signoff target, so CI printed no CPU total. Every worst figure that the run gave
equals README's results (the closing CI of ba95525) at the digits printed there, and
scripts/ci_budget.py reads the same time points and iterations in the gain, trim_search and model
benches, to the count: the design ran as before, only slower.

| bench | runs | analysis s (wall) | the same on the machine of 2026-12-25 (d3aed4b) |
|---|---|---|---|
| gain | 43 | 29,832 (694 s a run, 1,228 s the longest) | 16,329 |
| trim_search | 6 | 4,567 | 3,131 |
| model | 1 | 1,422 | 759 |
| cm, the 12 runs that ended | 12 | 24,824 (1,027 CPU s a run) | 578 CPU s a run |

A gain run at tt took 95,094 iterations and 7.0 ms an iteration (503 s of it loading the devices),
against 2.3 ms alone on the machine of 2026-12-25 and close to the 7.3 ms of the third session's
machine of 2026-12-25 (the run of bbc8ba9 above, which failed on the same time-outs). Eight runs
at once cost each about what one costs alone: the gain deck cut to 60 us (2,842 time points,
signoff's start-up file, plain ngspice in /tmp work folders) took 97 CPU s alone and 99 to 107 s
each with eight copies at once. In that morning a core of this machine ran these decks about 1.8
times slower than the landings' machine; in its afternoon it ran them about 1.7 times faster than
in its morning (next section).

Timeline (the run folders' file times): the 43 gain runs, eight at once, from 09:04 to about 10:18;
the three linearity runs and the cm commands of tt and ss_cold from 09:59, the cm command of ff_hot
from 10:18, with 15 to 17 ngspice on 8 cores until the time-outs; a linearity run had reached cycle
55 of 60 at its time-out, and each cm command had ended its first wave of four runs (after 31 to 38
minutes) of its three. The phases bench took 18 to 24 minutes a corner (its default time-out is 30)
and the model bench 23 (its minutes are 30).

The time-outs were tighter than CI's own 120 minutes: on the faster machine the ff_hot cm command
came within 11 minutes of its 60 (the fourth session's run above), so a machine a fifth slower
would fail a row on a time-out, not on a figure. signoff/wilrot.toml now sets `patience = 3`: every
time-out is three times its bench's minutes (cm and linearity 180, gain and trim_search 180, the
model bench 90, and 90 where no minutes are set), above CI's 120 minutes, so a run that hangs still
fails CI and a slow one is judged on its figure.

The benches that had timed out, run again on the same machine with the new time-outs and a load like
CI's tail: `signoff sim signoff/wilrot.toml cm linearity phases --corner tt,ss_cold,ff_hot --samples
0 -j 8`, with the model bench at tt beside it (build/v30, 11:33 to 13:12, 15 to 19 ngspice on 8
cores until 12:50). The cm commands took 93 to 99 minutes (1,125 CPU s a run, 32 runs), the
linearity runs 72 to 76, the phases bench 21 to 26 a corner and the model bench 26; each of the rows
they feed (nonlinearity, the five cm rows, the phases rows, model_agreement) was met, at README's
figures to the digits printed there (cm_gain_change 0.012902% and cm_to_vddh 0.040132% at ff_hot,
nonlinearity 0.013078% at tt).

That does not bring CI under 120 minutes at that speed. At 1.8 times the CPU of the last landing
(668 CPU minutes there) a run needed about 1,200 CPU minutes, 150 minutes on 8 cores with none
idle; with the cm decks at chgtol 3e-15 (next section) it needs about 1,100, over 130 minutes. The
signed-off figures and their limits stand, so ci_time (signoff/pending) carries it.

## chgtol 3e-15 in the cm decks (2026-12-27)

The cm sweep at ff_hot three ways, each through benches/cm_sweep.py with `--options` on the
netlist and header of the cm runs of build/v30 (the same cells and decks as CI): the committed
chgtol 1e-15 (build/v30, the rerun above), build/lead/c3_ff_hot at chgtol 3e-15, and
build/lead/acc_tight_ff_hot at `chgtol=1e-15 reltol=1e-5`; the gain at each level as cm_sweep.py
reads it:

| CM V | chgtol 1e-15 | chgtol 3e-15 | tight | 1e-15 - tight | 3e-15 - tight |
|---|---|---|---|---|---|
| 0 | 6.996755 | 6.996827 | 6.996788 | -0.0005% | +0.0006% |
| 0.5 | 6.997613 | 6.997696 | 6.997679 | -0.0009% | +0.0002% |
| 1 | 6.997591 | 6.997596 | 6.997665 | -0.0011% | -0.0010% |
| 1.5 | 6.997657 | 6.997505 | 6.997636 | +0.0003% | -0.0019% |
| 2 | 6.997508 | 6.997425 | 6.997565 | -0.0008% | -0.0020% |
| 2.5 | 6.997540 | 6.997360 | 6.997505 | +0.0005% | -0.0021% |
| 3 | 6.997458 | 6.997282 | 6.997442 | +0.0002% | -0.0023% |
| 3.5 | 6.997349 | 6.997215 | 6.997369 | -0.0003% | -0.0022% |
| 4 | 6.997237 | 6.997117 | 6.997286 | -0.0007% | -0.0024% |
| 4.5 | 6.997280 | 6.997085 | 6.997262 | +0.0003% | -0.0025% |
| 5.5 | 6.994849 | 6.994786 | 6.994844 | +0.0001% | -0.0008% |
| cm_gain_change | 0.012902% | 0.012409% | 0.012727% | +0.0002 points | -0.0003 points |
| cm_to_vddh | 0.040132% | 0.041582% | 0.040507% | -0.0004 points | +0.0011 points |
| vg_excursion_cm | 158.33 mV | 158.28 mV | 158.33 mV | +0.001 | -0.05 |
| vref_charge_reset_cm | 0.00045 pC | 0.00047 pC | 0.00044 pC | +0.00001 | +0.00003 |
| vref_charge_run_cm | 0.0347 fC | 0.0419 fC | 0.0338 fC | +0.0009 | +0.0081 |

Means a run: chgtol 3e-15 27,702 time points and 103,477 iterations (384 CPU s); chgtol 1e-15
35,014 and 123,475; tight 73,187 and 287,310 (1,193 CPU s; the three sweeps were not run under the
same load, so compare their iterations, not their CPU). At ff_hot, as at tt and ss_cold above,
chgtol 3e-15 keeps every cm figure within a tenth of its row against the tight sweep, for 16 to 18%
fewer iterations a run than chgtol 1e-15, so the cm decks carry it (OPTIONS in
benches/cm_sweep.py).

The CI that ran it (.ci/run in a fresh clone of d13bd3b with an empty HOME, 16:17 to 17:39, alone
on the machine but for the docs being written) against the tight sweeps at each corner (ss_cold
and tt: the tables above, acc_tight and acc_tight_tt; ff_hot: acc_tight_ff_hot):

| row | ss_cold | tt | ff_hot | a tenth of the row |
|---|---|---|---|---|
| cm_gain_change | 0.00441% (+0.0029 points) | 0.00104% (-0.0004) | 0.01241% (-0.0003) | 0.005 points |
| cm_to_vddh | 0.00441% (+0.0029) | 0.00218% (+0.0000) | 0.04158% (+0.0011) | 0.005 points |
| vref_charge_run_cm | 0.0044 fC (+0.0028) | 0.0059 fC (+0.0044) | 0.0419 fC (+0.0081) | 0.1 fC |
| vref_charge_reset_cm | 0.00026 pC (+0.00001) | 0.00039 pC (+0.00000) | 0.00047 pC (+0.00003) | 0.01 pC |
| the levels | within 0.0024% | within 0.0012% | within 0.0025% | |

Its ff_hot sweep equals c3_ff_hot to every digit. Its tt and ss_cold sweeps read 0.0003 to 0.0004
points from the design sweeps acc_c3_tt and acc_c3_ss_cold of 2026-12-25 (cm_gain_change 0.00104%
against 0.00075%, 0.00441% against 0.00402%) on the same cells; what differed between those runs
is not traced. Every other row of README's results reads as in the run of ba95525.

scripts/ci_budget.py on the run (build/signoff/wilrot of the clone):

| bench | runs | cycles | analysis s (wall) | CPU s | time points | iterations | iterations a cycle | points a cycle |
|---|---|---|---|---|---|---|---|---|
| gain | 43 | 1084 | 16457 | not in the logs | 1017682 | 4341946 | 4007 | 939 |
| cm | 32 | 710 | 29310 | 15004 | 922804 | 3445416 | 4850 | 1299 |
| linearity | 3 | 181 | 7124 | not in the logs | 181353 | 762237 | 4221 | 1004 |
| trim_search | 6 | 109 | 2055 | not in the logs | 93133 | 396060 | 3627 | 853 |
| model | 1 | 20 | 890 | not in the logs | 18556 | 77444 | 3834 | 919 |
| all | | | 55836 | | | 9023103 | | |

- make test took 4,897 s (81.6 minutes) of wall time and 630 CPU minutes; SIGNOFF PASS on both
  configurations, spec 44 of 44 items (4,783 s), faults 3 of 3. The stretch row noise was missed
  at 2.78 uV.
- The cm bench took 3.45 million iterations against 4.14 million in the closing CI of 2026-12-25,
  fourth session (-17%), and the landing 9.02 million against 9.72 million (-7%); the other benches
  took the same iterations to the count.
- Timeline (the run folders' file times, each a run's end): the gain runs ended from 16:23 to
  17:00, the cm runs from 17:06 to 17:37, the linearity runs from 17:25 to 17:28, the phases bench
  from 17:19 to 17:28 and the trim search from 17:31 to 17:35.
- A second run, .ci/run in a fresh clone of bbe2a30 (the same benches and settings; between the
  two only pages, plots, pending, README and one comment of benches/cm_sweep.py changed), 17:45 to
  19:01, alone on the machine: make test 4,522 s (75.4 minutes) and 568 CPU minutes, SIGNOFF PASS,
  spec/values.csv equal to the first run's in every figure. The 62 CPU minutes between the two
  runs are the machine's, not the design's; at its morning's speed the run needs over 130 minutes
  ("Slower machines" above).

Tried the same day and not kept, each on a copy of a CI deck in /tmp, signoff's start-up file:

| setting | deck | iterations | CPU s | against |
|---|---|---|---|---|
| `bypass=1` | gain deck cut to 60 us | 14,122 | 52.8 | 12,216 and 62.3 s, committed |
| `bypass=1` | cm deck at tt, 2.5 V, cut to 92 us | 47,378 | 176.7 | 44,248 and 212.4 s, committed |
| `chgtol=3e-15 bypass=1` | the same cm cut | 40,042 | 152.1 | 37,223 and 173.5 s at chgtol 3e-15 |
| `method=gear` | gain deck cut to 60 us | 15,343 | 63.0 | 12,216 and 62.3 s |
| `method=gear` | the same cm cut | 61,241 | 275.1 | 44,248 and 212.4 s |

Device bypass saves 15 to 17% of CPU on the cuts, but the whole gain run at tt with it read gain
7.4486 against 7.0003 (build/lead/gb_tt; notes/failures.md), so it is not used; gear takes more
iterations and no less CPU.

The machine's speed moves within a day: the gain deck cut to 60 us, eight copies at once, took 57 to
67 CPU s each at 15:19 of 2026-12-27 against 97 to 107 s at 11:28 on the same machine, and a cm run
at ff_hot took 3.7 ms of CPU an iteration at chgtol 3e-15 (c3_ff_hot, 15:40 to 16:15) against 8.7
ms at chgtol 1e-15 in the rerun of 11:33 above.
