# Wilrot real-number model

rtl/wilrot_model.sv is a SystemVerilog model of Wilrot. It uses real numbers and reads like the
circuit's equations: charge conservation on VG over the eight units, the OTA's finite gain over the
output range, single-pole settling in each half cycle, the trim and its residual offset, the
comparator and the charge that the switches leave on VG. It runs in Icarus with the controller
rtl/wilrot_ctrl.sv on the same CLK. On this page you find its ports and parameters, its equations,
how the `model` bench fills the parameters from block runs at the corner it runs at, and the
records that are too long for a transistor run. Every figure here is a model figure unless it is
marked as transistors, and each one names the run that made it.

## Ports

    module wilrot_model #(parameter real VOS_DEFAULT = 0.0, ...) (
        input  wire       clk,                 // 100 kHz, the controller's CLK
        input  wire [7:0] ptr,                 // the controller's outputs, as it drives them
        input  wire [1:0] mode,                // 0 OFF, 1 TRIM, 2 RUN
        input  wire       tph,                 // trim half: 0 reset cycle, 1 integrate cycle
        input  wire [4:0] trim,                // trim code (TRIM_OUT)
        input  real       vinp, vinn, vref,    // V
        input  real       vos,                 // OTA input offset before trim, V (planted)
        output real       out,                 // OUT, V, as sampled at the end of phi2
        output logic      q,                   // comparator decision, latched at the CLK fall of the integrate cycle
        output logic      valid                // high in phi2 of RUN; falls at the sampling instant
    );

Timing, as the phases block makes it (doc/interfaces.md):
- The model reads `mode`, `tph` and `ptr` at the CLK fall, which ends phi1. The controller changes
  them only just after a CLK rise, so they are steady by then, and there is no race with its
  flip-flops.
- `out` changes at each CLK rise, which is the sampling instant at the end of phi2. In RUN it is the
  amplified sample. `valid` is high in phi2 of RUN: it rises at the CLK fall that starts phi2 (the
  phases block raises it a delay later, once the input switches have closed) and falls at the CLK
  rise that ends it, in the same time step as `out`
  takes the new sample, so that you read `out` at `valid`'s fall. It falls at once when `mode`
  goes to OFF (asynchronous reset).
- In TRIM, `out` gives the OTA's output: VREF + offset in the reset cycle, and the open-loop
  integrated value at the end of the integrate cycle. `q` is latched at the CLK fall that ends the
  integrate cycle, 10 us after RST opened. The controller reads it at the next CLK rise.
- In OFF, `out` holds its last value and `valid` is low.

The OTA's offset before trim is `vos + VOS_DEFAULT`. The model bench sets VOS_DEFAULT to the OTA's
own offset at code 15.5 from the trim's .op run. A controller bench plants its offset on `vos`. A
PTR that is not one-hot in RUN prints a message and gives no sample (`valid` low).

## Parameters

| parameter | default | what |
|---|---|---|
| C0 .. C7 | 1 pF | each unit's capacitance, bottom plate to VG |
| CP | 0.5 pF | VG to ground: OTA input, reset cell, wiring |
| COV | 0 | OUT to VG outside the units (feedback that the rotation does not cancel) |
| A0 | 1e5 | OTA DC gain at OUT = VREF |
| A0_M20, A0_M10, A0_M05, A0_P05, A0_P10, A0_P20 | 1e5 | DC gain at OUT - VREF = -0.2, -0.1, -0.05, +0.05, +0.1, +0.2 V |
| GBW | 8 MHz | OTA unity-gain frequency into the amplify load |
| VDD | 1.8 V | OUT clips at 0 and VDD |
| STEP | 0.6 mV | trim step |
| VCMP | 0 | comparator offset |
| QINJ | 0 | charge left on VG in one cycle (RST opening, gate lines), C |
| T_BREAK | 230 ns | CLK fall to the input units closing on VINN |
| SIG_VG, SIG_OUT, SEED | 0, 0, 1 | noise a sample: rms on VG0 and on OUT, and the seed |

## Equations

Unit j closes the feedback. S = sum of C_i for i != j, Cf = C_j + COV, Ct = S + Cf + CP, and
beta = Cf / Ct. Vc = VREF + vos_eff, where the trim leaves

    vos_eff = vos + VOS_DEFAULT - (code - 15.5) x STEP.

The OTA's static transfer is V- = Vc - [E(OUT - VREF) - E(vos_eff)], where E(u) is the integral of
du / A(u) from 0. 1/A is linear between the seven gains of the table and constant beyond it. At the
balance point (OUT = V- = Vc) the OTA's inputs differ by its offset alone.

- phi1 (CLK high): RST closes OUT onto VG, with beta = 1. OUT settles from its last value towards Vc
  with tau1 = 1 / (2 pi GBW). At the CLK fall RST opens and freezes VG0, plus SIG_VG noise.
- Across the break, the charge on VG is kept and QINJ is added:

      Ct VG2 - Cf OUT2 = (S + CP) VG0 - S (VINP - VINN) + QINJ

  with VG2 from the OTA's transfer above. The model solves this for the final OUT2 by Newton's
  method, which converges in a few steps. With one constant A this gives
  OUT2 - Vc = (S Vx - QINJ) / Cf / (1 + 1 / (beta A)).
- phi2: OUT moves from VG0 to OUT2 along one exponential with tau2 = 1 / (2 pi GBW beta). It starts
  T_BREAK after the CLK fall and is sampled at the CLK rise. The settling error is
  exp(-(T_phi2 - T_BREAK) / tau2), as a fraction of the step, and is kept for each sample.
- Trim, reset cycle: OUT = VG = Vc. At the CLK fall, TRM takes VG to VREF and the open-loop
  integration starts. At the CLK fall of the integrate cycle:
  OUT = Vc + A0 vos_eff (1 - exp(-t 2 pi GBW / A0)), clipped to the rails, and q = (OUT - VREF > VCMP).
  A higher code lowers OUT. Q = 1 keeps the bit, so the one-sided search ends with vos_eff in
  (0, STEP].

## The model bench (`model`)

benches/model.py is a command bench. At the corner that signoff runs it at, it does the following
(each run has its own folder under the bench's run folder, and benches share no results):

1. **whole** (benches/model_gain.sp): the whole circuit on transistors, with the extracted core as
   signoff supplies it. TRIM_LOAD code 16, then a Vx = 0 rotation in cycles 4 to 11 and a
   Vx = 4.088 mV rotation in cycles 12 to 19 at 2.5 V common mode (20 cycles). measure/wilrot.py
   reads it, and the averaged gain is paired by the unit read from the switch gates. This run starts
   first, and the block runs go beside it one at a time.
2. **caps** (benches/model_caps.sp): the core from the netlist as simulated, with VG held. A 1 kHz
   source on VINP with one unit's TG closed gives that unit's C_k, less the current with every TG
   open. A source on OUT with every OUT switch open gives COV. The bench also reads the netlist
   itself: each of the eight units must have its MIM devices from VG to its bottom plate, and the
   extracted wiring capacitance between VG and the plates is printed (`c_wire_vg_ff`).
3. **ota** (benches/model_ota.sp): the amplify state (unit 0 on OUT, units 1 to 7 on VINN, RST and
   TRM open, 2 pF next stage, comparator, wire loads). The loop is broken at the OTA's inverting
   input. This gives A0 at 0.1 Hz, GBW where |A| = 1, and A0 with OUT shifted -0.2 to +0.2 V from
   VREF while VG stays at VREF. The bench refuses a gain point whose OUT is more than 20 mV away from
   where the table puts it. A second copy holds OUT at AC ground and drives VG at 1 kHz. That gives
   the total VG capacitance, and CP = total - sum C_k - COV.
4. **trim** (benches/model_trim.sp): the OTA in unity gain, .op at codes 0, 15, 16 and 31.
   STEP = (Vos(0) - Vos(31)) / 31 and VOS_DEFAULT = (Vos(15) + Vos(16)) / 2.
5. **inj** (benches/model_inj.sp): phi1 with unit 0 on OUT and VINP = VINN. Then comes the break, as
   the phases block times it (RST opens, the VINP switches open after D1 = 55 ns, the VINN switches
   close after D2 = 177 ns, each through a kit buffer), and phi2. Charge balance on VG gives
   QINJ = Ct dVG - Cf dOUT, with dVG and dOUT between 50 ns before and 2.45 us after RST opens.
6. **model**: the model and the controller in Icarus (benches/model_tb.sv, parameters by `-P`),
   on the same schedule as the whole-circuit run. T_BREAK is set to 350 ns, which is D1 + D2 at
   ss_cold, the slowest corner (doc/interfaces.md), at every corner.

It prints `gain_error_pct` (the magnitude of the difference of the two averaged gains, in % of the
transistors', row model_agreement, at most 0.1% at tt), `gain_avg` (the model's), `gain_transistors`,
`settling_error_ppm` (the worst sample, at most 10 ppm by row model_settling, the settling share of
the gain budget), and the parameters it used. Row model_settling reads the same figure from bench
model_blocks (`benches/model.py --blocks`): the same block runs and model run without the
transistor rotation, so that the planted fault below reruns in about a minute. The bench exits non-zero when any run fails, when a
figure is missing, or when a check above refuses.

    make model                      # the bench at tt, in build/model/bench (3 to 4 minutes)
    make model CORNER=ss            # at ss_cold; CORNER=ff for ff_hot

## Results of the bench

Runs of 2026-12-23 with `signoff sim ... model --corner C --samples 0`, in the run folders
build/model_h/f_tt, f_ss_cold and f_ff_hot. The core is extracted and the other blocks are
schematics. Each run took 3 to 4 minutes of wall time. The gains marked transistors are from the
bench's whole-circuit run; every other figure is the model's or a parameter that its block runs
gave.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| gain_avg (model) | 6.9996 | 6.9997 | 6.9990 |
| gain_transistors (transistors) | 6.9994 | 7.0001 | 6.9983 |
| gain_error_pct (row model_agreement, at most 0.1 at tt) | 0.0031 | 0.0067 | 0.0107 |
| settling_error_ppm (model; row model_settling, at most 10) | 2.2e-7 | 2.1e-3 | 4.6e-13 |
| OUT offset at Vx = 0, model / transistors, mV | 1.25 / 1.62 | 0.64 / 0.83 | 1.18 / 1.74 |
| A0 at OUT = VREF, dB (-0.2 V / +0.2 V) | 103.5 (99.2 / 105.2) | 104.4 (101.4 / 105.6) | 95.3 (88.4 / 97.7) |
| GBW into the amplify load, MHz | 8.23 | 5.64 | 11.97 |
| beta; tau of phi2, ns | 0.1211; 160 | 0.1214; 232 | 0.1207; 110 |
| C unit (spread), fF; CP, fF | 1044.1 (0.27); 269 | 1172.6 (0.27); 276 | 923.5 (0.27); 262 |
| OUT-VG coupling in the core, fF | 4e-8 | 3e-8 | 1.2e-4 |
| STEP, mV; offset at code 15.5, mV | 0.626; -0.246 | 0.621; -0.005 | 0.650; -1.385 |
| QINJ, fC | -1.89 | -1.12 | -2.67 |

## Records (`make model-records`)

scripts/model_records.py is the bench `model_records`, which no row reads. At the corner it runs at
(tt by default), it makes the same block runs as the model bench. It also makes a .noise run of the
OTA (benches/model_noise.sp) and runs the project's noise bench deck (benches/noise.sp) for its
estimate. Then it writes the records, which make copies to build/model/:

- nonlinearity.csv (vx_mv, gain): the offset-corrected averaged gain at Vx = +-2.5 to +-25 mV in
  0.25 mV steps (182 levels, one rotation each, one Vx = 0 rotation before them).
  `nl_pct` is (Gmax - Gmin) / Gavr over the positive levels, as the transistor row reads it.
  `nl_neg_pct` is the same over the negative levels, and `nl_both_pct` is over all of them.
- trim_residual.csv (offset_mv, code, residual_mv): 1000 offsets of the OTA before trim, evenly
  spaced over +-15.5 steps. Each one gets a reset, the search (TRIM_LOAD low) and the code at DONE.
  The residual is the offset that the code leaves. `trim_outside_one_step` counts offsets inside
  the range whose residual is not in (0, STEP].
- noise_record.csv (sample, vin_uv): 4000 samples of 10 us (40 ms) at Vx = 0, input-referred, about
  their mean. Each sample carries two noises:
  - on VG0, frozen at RST opening: the sampled kT/C on the charge of VG, kT / (S + CP), plus the
    OTA's input-referred density from .noise, integrated from 25 Hz (1/40 ms) through the reset
    loop's pole at GBW;
  - on OUT: the same density through the amplify loop's pole at beta GBW, times 1/beta.

  The samples are independent (fixed seed 7). The model leaves out the correlation of 1/f noise
  from sample to sample and the thermal noise of the switch and source resistors in phi2, which the
  noise bench's .noise includes. `noise_vn_40ms_uv` is the rms of the samples over sqrt(4000), and
  it stands beside `noise_bench_vn_40ms_uv`, the noise bench's estimate at the same corner. Both
  are estimates from .noise with sampled kT/C.
- records.txt: each record's figures as "name = value".

### Results of the records

Model records at tt, run build/model_h/f_rec_tt (`signoff sim ... model_records --corner tt`,
1.2 minutes). `make model-records` copied the same records into build/model/.

| record | model figure |
|---|---|
| nl_pct, +2.5 to +25 mV | 0.00044% |
| nl_neg_pct, -2.5 to -25 mV | 0.00105% |
| nl_both_pct, both signs | 0.00163% |
| trim residual over 1000 offsets of +-9.70 mV | 0 to 0.626 mV (one step); 0 outside one step |
| kT/C on VG, input-referred, a sample | 24.2 uV |
| noise a sample: VG0 / OUT / input-referred | 228 uV / 612 uV / 254 uV |
| noise over 40 ms (4000 samples), model | 4.02 uV |
| noise bench's estimate over 40 ms, same corner (.noise with sampled kT/C) | 2.78 uV |
| OTA input-referred density at 10 kHz (1/f; about 44 nV/sqrt(Hz) white at 1 MHz) | 162 nV/sqrt(Hz) |

The model's 40 ms figure is 45% above the noise bench's. Nearly all of the difference is in phi1:
228 uV a sample against the bench's 153 uV. The model puts the reset loop's noise through one pole
at GBW. The OTA's input-referred density rises above a few MHz, and the real loop, with its second
pole and the reset load, cuts it off sooner. The phi2 parts agree (612 uV / 7 = 87 uV against the
bench's 86 uV). Both figures are estimates from .noise, and the noise bench's is the one that the
row reads.

The model's non-linearity comes only from the OTA's gain over the output swing. The transistors'
figure also carries what the model leaves out (the VREF disturbance and leakage into VG, which
depend on the signal), so the model's figure is a lower bound.

## The planted fault that the model catches

tests/faults/miller_cap_tenfold.patch draws the OTA's Miller capacitor 296 um long in place of
29.6 um: 17.5 pF in place of 1.75 pF. GBW falls tenfold. The loop bench still passes (a larger CC
only adds phase margin), but phi2 then holds about 3 time constants in place of 29. The model bench's
`settling_error_ppm` is then 49,663 ppm (5%), and row model_settling (at most 10 ppm, bench
model_blocks since 2026-12-24) fails. The
model's GBW is 0.85 MHz and its tau in phi2 1.55 us. The model's gain of 6.6522 still follows the
transistors' 6.6437 within 0.13%. This was run with `signoff sim ... model --corner tt` on a patched
copy of the project (build/model_h/pcopy, run build/model_h/fault_tt).
