# Wilrot interfaces and timing

This page gives the ports of Wilrot and of each block under cells/, in the order of their
subcircuits, the levels they carry and the timing that each block owes its neighbours. The fixes of
the review table (doc/design_review.rst) that set a port or an edge are named by their numbers.

## Ports of Wilrot (cells/wilrot.spice)
| port | direction | what |
|---|---|---|
| VDD, VDDH, VSS | supply | core 1.62 to 1.98 V; input switches 4.5 to 5.5 V; ground |
| VINP, VINN | in | differential input, common mode 0 V to VDDH |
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
| wilrot_comp | VDD VSS INP INN CLK Q |
| wilrot_phases | VDD VSS CLK PTR0..PTR7 MODE0 MODE1 TPH SP0..SP7 SN0..SN7 SO0..SO7 RST TRM CMPCLK VALID |

Connections at the top: OTA INN = VG, INP = VREF, OUT = OUT. Comparator INP = OUT, INN = VREF,
CLK = CMPCLK. Reset cell between OUT, VG and VREF. Core SPj/SNj/SOj from the phases block (1.8 V logic,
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
  within TRIM. TPH from the controller:
  - TPH = 0 cycle: phi1 (CLK high) RST on, TRM off; at CLK fall RST opens, then after the gap TRM closes.
  - TPH = 1 cycle: RST off, TRM on for the whole cycle, closed without a break from the TPH = 0
    cycle's phi2 on, so that nothing disturbs the open-loop integration (notes/failures.md);
    CMPCLK = high during CLK low of this cycle
    (the comparator decides at CLK fall, 10 us after RST opened, and its latch holds Q until the
    controller reads it at the next CLK rise, R-5).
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
- OFF opens every switch at once, whatever the clock does.

| delay or gap | tt | ss_cold | ff_hot |
|---|---|---|---|
| D1: VALID fall to the SN and SO enables' fall | 52.1 ns | 89.5 ns | 41.4 ns |
| D2: the enables' fall to the new SP and SO closing | 172.8 ns | 249.8 ns | 150.2 ns |
| RST closing after the enables' fall | 0.27 ns | 0.46 ns | 0.18 ns |
| CLK fall: RST's fall to the SP enables' fall | 53.7 ns | 85.6 ns | 43.7 ns |
| CLK fall: RST's fall to the SN enables' rise | 205.1 ns | 332.0 ns | 167.4 ns |
| least bottom-plate gap after the shifters | 152 ns | 247 ns | 124 ns |

Figures of the phases bench (benches/phases.sp, schematic, its outputs loaded by 24 real level
shifters, a reset cell and a comparator), runs of 2026-12-24 (`signoff sim signoff/wilrot.toml
phases --corner CORNER`) with the one-stage delays. In OFF the block idles once a window has latched OFF: the
first C0 edge after OFF comes about 2 ns after its CLK rise.

- Gaps: a bottom plate changes connection only while all three of its switches are off, with at least
  50 ns between one opening and the next closing, measured after the level shifters at every corner
  (R-1, R-10). The gaps come from current-starved delays in the phases block, so that they do not eat
  into the 5 us half-cycles at the slow corner.

## Controller (rtl/wilrot_ctrl.sv)
Outputs PTR0..7, MODE0..1, TPH, T0..T4 (the code, also TRIM_OUT0..4) and DONE; inputs CLK, RST_N,
TRIM_LOAD, TRIM_IN0..4 and Q. Every output changes just after a CLK rise; the phases block latches
PTR, MODE and TPH only in the break, long after they have settled (R-1).

- RST_N low puts the controller in OFF at once (asynchronous), with the code at 16, PTR cleared and
  DONE low. Its release passes a two-flop synchroniser: the mode leaves OFF at the third CLK rise
  after RST_N rises.
- With TRIM_LOAD high at that rise, the code is TRIM_IN4..0, DONE rises and RUN starts with unit 0 as
  the feedback unit; no search runs.
- With TRIM_LOAD low, TRIM runs a 5-bit successive-approximation search from code 16, MSB first, two
  cycles a bit (TPH = 0 then 1). At the CLK rise that ends a bit's TPH = 1 cycle the bit is cleared
  if Q is low (OUT below VREF after the open-loop integration: the code is too high), and the next
  bit is set. After bit 0, DONE rises and RUN starts with unit 0: 10 cycles of TRIM, DONE 13 CLK rises
  after the release (row trim_cycles, at most 48).
- In RUN, PTR rotates one unit a cycle (unit j+1 after unit j, unit 0 after unit 7).

## Loads the benches use
Inputs through 1 kohm; VREF through 1 kohm with 100 nF; CLK with 5 ns edges; supplies through 1 ohm;
OUT carries 2 pF (the next stage). Loops of the OTA (R-13): amplify (C_j = 1 pF from OUT to VG, 7 pF from
VG to the inputs' 1 kohm, 2 pF on OUT, comparator input), reset (OUT joined to VG through RST, 8 pF of
top plates, 7 units to VINP through their gates and 1 kohm), trim hold (OUT with the comparator and
2 pF, VG held at VREF by TRM).
