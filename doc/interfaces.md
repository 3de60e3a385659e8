# Wilrot interfaces and timing

This page gives the ports of Wilrot and of each block under cells/, in the order of their
subcircuits, the levels they carry and the timing that each block owes its neighbours. The fixes of
the review table (doc/design_review.rst) that set a port or an edge are named by their numbers.

## Ports of Wilrot (cells/wilrot.spice)
| port | direction | what |
|---|---|---|
| VDD, VDDH, VSS | supply | core 1.62 to 1.98 V; input switches 4.5 to 5.5 V; ground |
| VINP, VINN | in | differential input, common mode 0 V to VDDH; each pin carries 4 pF of MIM to VSS (the input reservoirs, D-2) |
| VREF | in | 0.5 V reference from outside; every figure of this project assumes it behind 1 kohm with 100 nF to ground (a 100 us time constant) |
| OUT | out | VREF + 7 Vx in phi2; drives the next stage (2 pF in the benches) |
| VALID | out | high in phi2 of RUN; its fall, at the CLK rise, is the sampling instant |
| CLK | in | 100 kHz clock, high = phi1 |
| RST_N | in | reset, low = reset: asserts at once (every switch opens), releases at a CLK rise |
| TRIM_LOAD, TRIM_IN0..4 | in | production trim: with TRIM_LOAD high at release the code TRIM_IN is loaded and no search runs |
| TRIM_OUT0..4, DONE | out | the trim code (read-back); DONE high once the trim has ended |

The top level wraps wilrot_amp, which brings the OTA's non-inverting input out on a port of its own
(VREFA) so that a bench can put a known offset in series with it (trim_search).

## Supplies and levels
- VDD 1.62 / 1.8 / 1.98 V (core, logic), VDDH 4.5 / 5.0 / 5.5 V (input switches), VSS 0 V.
- Corners: tt (1.8 V, 27 C, 5.0 V), ss_cold (1.62 V, -40 C, 4.5 V), ff_hot (1.98 V, 125 C, 5.5 V).
- VREF 0.5 V from outside (through 1 kohm with 100 nF in the benches). VG sits at VREF + Vos.
- OUT in phi2: VREF + Vos + 7 Vx, 0.52 to 0.68 V for Vx 2.5 to 25 mV. VINP, VINN: 0 V to VDDH.
- Logic signals between blocks are 1.8 V (VDD) logic. Only the core's switch gates are in the VDDH domain.

## Ports (in this order)
| cell | ports |
|---|---|
| wilrot_bias | VDD VSS IBN IBP |
| wilrot_ota | VDD VSS INP INN OUT IB T0 T1 T2 T3 T4 |
| wilrot_ls | VDD VDDH VSS IN OFF OUT OUTB |
| wilrot_tg | A B EN ENB VDDH VSS |
| wilrot_core | VDD VDDH VSS VINP VINN OUT VG SP0..SP7 SN0..SN7 SO0..SO7 |
| wilrot_reset | VDD VSS OUT VG VREF RST TRM |
| wilrot_vrefbuf | VDD VSS VREF VREFB PB |
| wilrot_comp | VDD VSS INP INN CLK Q |
| wilrot_phases | VDD VSS CLK PTR0..PTR7 MODE0 MODE1 TPH SP0..SP7 SN0..SN7 SO0..SO7 RST TRM CMPCLK VALID |

Connections at the top: OTA INN = VG, INP = VREF, OUT = OUT. Comparator INP = OUT, INN = VREF,
CLK = CMPCLK. Reset cell between OUT, VG and VREF; inside it two followers of VREF (wilrot_vrefbuf, PB from the
clamp's bias) drive VREFB (the isolated p-well of the VG-side nfets and the tie) and VREFN (the clamp
pfet's n-well), so that nothing but gates, TRM's pin side and its dummy sits on the pin. VINP and VINN each
carry 4 pF of MIM to VSS at the top level (D-2). Core SPj/SNj/SOj from the phases block (1.8 V logic,
active high = switch closed); the core's own shifters take them to VDDH.

## Trim polarity (OTA and controller agree on this)
Code k = T4..T0 (T4 the MSB). With INP = INN the OTA's own offset is Vos(k) ~ (15.5 - k) x step plus its
mismatch offset, where Vos is the OUT - VREF that a unity-gain OTA (OUT tied to INN, INP = VREF) shows.
A higher code lowers OUT. Step 0.6 mV nominal, 0.49 to 0.95 mV at every corner, unit current tracking
gm1 (R-12). In the trim the comparator's Q = 1 means OUT > VREF after open-loop integration: the code is
too low, so the search keeps the bit under test.

## Modes (MODE1 MODE0 from the controller, changed at CLK rise)
- 00 OFF: every switch open (SP, SN, SO, RST, TRM all low). Asynchronous reset forces it (R-7).
- 01 TRIM: every unit on VINP (SPj high, SNj, SOj low), with no break: no plate changes connection
  within TRIM. One cycle a trim bit:
  - phi1 (CLK high): RST on, TRM off: OUT = VG = VREF + the OTA's offset at the code of the last
    cycle.
  - At CLK fall: RST opens at once, the controller moves the code (see Controller below), and after
    D1 TRM closes (TRM = TRIM, RST off, and C1 low, or C2 and GN low): the OTA integrates its
    offset at the new code open loop through phi2, 150 to 490 times it by the CLK rise. OUT starts
    from the offset at the old code, which reaches the decision as that offset over the same
    factor: 43 uV at most in the trim-search runs (cycle 4 at ff_hot with -6 mV, run
    build/lead/s1_ts3_ff_hot, schematic with the extracted core), under a tenth of a step.
  - At CLK rise: CMPCLK rises (CMPCLK = TRIM and (C0 or C1)) while TRM still holds VG: the
    comparator decides at the rise and stays latched through phi1, and the controller reads Q at
    the next CLK fall, 5 us later (R-5); CMPCLK falls D1 after that fall, so a false set of the
    comparator's SR latch as it precharges comes after the read (notes/failures.md). TRM stays
    closed past C1 and opens as the latch window opens (its NOR, GN), and RST closes after it
    (TRX).
  - CMPCLK also rises in the entry cycle's window and at the CLK rise that leaves TRIM for RUN
    (until that window); the controller reads neither decision.
  - At entry into TRIM the latched mode arrives in the window, after GN and with C1 already high:
    RST closes then, with the SP, and TRM stays open until RST has opened at the CLK fall (D-3).
  - TPH is 1 in the five bit cycles and 0 in the sixth, whose phi2 runs on the final code and is
    not read; the block latches TPH but no gate uses it now.
- 10 RUN: unit p = the one-hot PTR is the feedback unit.
  - phi1 (CLK high): RST on; SOp on; SPi on for i != p.
  - At CLK fall: RST opens at once; after D1 the SPi open; after D2 the SNi close (i != p) and VALID
    rises. SOp stays on.
  - phi2 (CLK low): amplify. VALID is high during phi2: it rises when the SNi have closed (phi2 starts)
    and falls at CLK rise, at logic level, before any switch moves. The fall of VALID is the sampling
    instant (second review, case 1); the benches sample OUT there.
  - At CLK rise: VALID falls at once; that is the sampling instant. After D1 every SN and SO enable
    falls, no sooner than 20 ns after VALID (so a next stage sampling on VALID's fall still sees a
    closed loop), and RST closes with them within 0.4 ns, so the OTA's loop never opens in the break
    (review case C-1). The latch window opens once every unit enable is held low and D2's ramp
    has fallen to about 1.1 V, and PTR, MODE and TPH are latched (R-1; waiting for the slow ramp
    keeps a Newton iterate from opening the window, review case C-5). After D2 the window closes and
    the new SP and SO close.
  - What is left in the break is the kick of the new feedback unit's bottom plate stepping from VINN
    to OUT at C2, which the closed loop takes back (break_out_mv about 150 mV at the three corners).
- Leaving TRIM for RUN: the live MODE0 opens every SP and TRM 1 ns after the CLK rise, and RST closes
  0.3 ns after TRM has opened; nothing is joined to VREF when the plates move.
- RST and TRM interlock both ways: RST waits for TRM to be off (TRX, on the RUN and TRIM paths) and
  TRM waits for RST to be off (RST in TRM's gate), so the two are never on together whatever the
  edges do (E-5).
- OFF opens every switch at once, whatever the clock does.

| delay or gap | tt | ss_cold | ff_hot |
|---|---|---|---|
| D1: VALID fall to the SN and SO enables' fall | 52.1 ns | 89.5 ns | 41.4 ns |
| D2: the enables' fall to the new SP and SO closing | 172.8 ns | 249.8 ns | 150.2 ns |
| RST closing after the enables' fall | 0.27 ns | 0.46 ns | 0.18 ns |
| CLK fall: RST's fall to the SP enables' fall | 53.7 ns | 85.6 ns | 43.7 ns |
| CLK fall: RST's fall to the SN enables' rise | 205.1 ns | 332.0 ns | 167.4 ns |
| least bottom-plate gap after the shifters | 152 ns | 247 ns | 124 ns |
| TRIM, CLK fall: RST's fall to TRM's rise | 53.8 ns | 85.9 ns | 43.8 ns |
| TRIM: CMPCLK's fall after the CLK fall | 54.3 ns | 86.8 ns | 44.1 ns |
| TRIM, CLK rise: CMPCLK's rise to TRM's fall | 156 ns | 275 ns | 94 ns |
| TRIM, CLK rise: TRM's fall to RST's rise | 0.06 ns | 0.08 ns | 0.05 ns |
| TRM at entry into TRIM, highest before RST has opened | 0.05 mV | 0.06 mV | 0.36 mV |

Figures of the phases bench (benches/phases.sp, schematic, its outputs loaded by 24 real level
shifters, a reset cell and a comparator), runs of 2026-12-24 (`signoff sim signoff/wilrot.toml
phases --corner CORNER`) with the one-stage delays; the four TRIM rows and the rest again on the
block of one cycle a bit, runs build/lead/s1_ph3_tt, s1_ph3_ss_cold and s1_ph3_ff_hot (schematic),
which moved the first six rows by under 1 ns. In OFF the block idles once a window has latched OFF: the
first C0 edge after OFF comes about 2 ns after its CLK rise.

- Gaps: a bottom plate changes connection only while all three of its switches are off, with at least
  50 ns between one opening and the next closing, measured after the level shifters at every corner
  (R-1, R-10). The gaps come from current-starved delays in the phases block, so that they do not eat
  into the 5 us half-cycles at the slow corner.

## Controller (rtl/wilrot_ctrl.sv)
Outputs PTR0..7, MODE0..1, TPH, T0..T4 (the code, also TRIM_OUT0..4) and DONE; inputs CLK, RST_N,
TRIM_LOAD, TRIM_IN0..4 and Q. PTR, MODE, TPH and DONE change just after a CLK rise; the phases block
latches PTR, MODE and TPH only in the break, long after they have settled (R-1). The code changes
just after a CLK fall, after RST has opened and before TRM closes; the OTA reads it directly.

- RST_N low puts the controller in OFF at once (asynchronous), with the code at 16, PTR cleared and
  DONE low (the code is also set to 16 at every CLK fall of OFF before the release has passed the
  synchroniser). Its release passes a two-flop synchroniser: the mode leaves OFF at the third CLK
  rise after RST_N rises.
- TRIM_LOAD and TRIM_IN are read once, at the CLK fall before that rise (the fall after the second
  rise): with TRIM_LOAD high the code becomes TRIM_IN4..0 there, and at the third rise DONE rises and
  RUN starts with unit 0 as the feedback unit; no search runs.
- With TRIM_LOAD low, TRIM runs a 5-bit successive-approximation search from code 16, MSB first, one
  cycle a bit. The code changes only at a CLK fall, the rest of the outputs only at a CLK rise. At
  the CLK fall after the comparator's decision the bit under test is cleared if Q is low (OUT below
  VREF after the open-loop integration: the code is too high), and the next bit is set. TPH is 1 in
  the five bit cycles and 0 in the sixth, whose phi2 runs on the final code. Then DONE rises and RUN
  starts with unit 0: 6 cycles of TRIM, DONE 9 CLK rises after the release (row trim_cycles, at
  most 48).
- In RUN, PTR rotates one unit a cycle (unit j+1 after unit j, unit 0 after unit 7).

## Loads the benches use
Inputs through 1 kohm; VREF through 1 kohm with 100 nF; CLK with 5 ns edges; supplies through 1 ohm;
OUT carries 2 pF (the next stage). Loops of the OTA (R-13): amplify (C_j = 1 pF from OUT to VG, 7 pF from
VG to the inputs' 1 kohm, 2 pF on OUT, comparator input), reset (OUT joined to VG through RST, 8 pF of
top plates, 7 units to VINP through their gates and 1 kohm), trim hold (OUT with the comparator and
2 pF, VG held at VREF by TRM).
