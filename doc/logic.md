# The controller: its bench, reset test and flow

This page tells you how the controller rtl/wilrot_ctrl.sv is checked: the self-checking bench
around it and the model, the reset test, the planted logic fault, and its run through the kit's
OpenROAD flow (sky130hd), whose routed netlist runs the same bench again. Ports, modes and timing
are in doc/interfaces.md.

## Running them
| you type | it runs | outputs |
|---|---|---|
| `make logic` | the bench and the reset test in Icarus, on the RTL | build/logic/ |
| `make flow` | the flow to a routed controller, then the bench and the reset test on its netlist | build/flow/ |
| `signoff sim signoff/wilrot.toml logic --corner tt --samples 0 --out build/<you>/<run> -j 1` | command bench `logic` | the run folder |
| `signoff sim signoff/wilrot.toml flow --corner tt --samples 0 --out build/<you>/<run> -j 1` | command bench `flow` | the run folder |

Both benches have no corners: Icarus has no process, and the flow times its own slow and fast
Liberty corners. `logic` takes under a second; `flow` about a minute of wall time on two cores,
with a progress line for each stage of the flow. Each run starts from nothing: the flow's folder is
emptied first and nothing is reused between runs.

## The self-checking bench (tb/wilrot_ctrl_tb.sv)
The bench wires the controller to the model rtl/wilrot_model.sv as the circuit does: PTR, MODE,
TPH and the code go to the model, and the model's comparator decision goes back as Q. It runs a
100 kHz clock and changes inputs only between clock edges, so the same bench serves the RTL and
the routed netlist (outputs are read 50 ns after an edge).

What it checks, case by case:
- **Reset.** Asserted in the middle of a phase, RST_N puts the outputs in OFF within 50 ns with no
  clock edge: MODE 00, PTR cleared, code 16, TPH and DONE low, and the model's VALID low (every
  switch open).
- **Release.** MODE stays OFF for two CLK rises after RST_N rises and leaves it at the third.
- **Trim.** Six TRIM cycles, TPH 1 in the five bit cycles and 0 in the sixth, PTR cleared and
  DONE low throughout, the search starting from code 16; DONE at the 9th rise after the release
  (row logic_bench also holds it within 48), and RUN starting with unit 0.
- **Convergence.** At each planted offset (the model's `vos`) a second model, which the bench
  steps through all 32 codes in TRIM (one cycle a code, reset and integration on it), gives the
  highest code with Q high. The real-valued code
  that cancels the offset lies between that code and the next, so the controller's final code must
  be one of the two (or 31 when Q is high at every code, 0 when it is low at every code). The
  bench also fails if that Q is not monotonic in the code. Offsets: a fixed list of 17 from
  -25 mV to +25 mV (both ends of the 5-bit range, where the code must reach 0 and 31, and
  points just inside them), and 16 from a fixed-seed draw (seed 7) over -11 to +11 mV.
- **Rotation.** In RUN, PTR is one-hot every cycle, moves from unit j to unit j+1 (unit 7 to
  unit 0), and visits every unit once in each 8 cycles; the code and DONE stay put.
- **TRIM_LOAD.** Codes 0, 31, 21 and 10: with TRIM_LOAD high at the release no TRIM cycle runs,
  RUN starts at the third rise with DONE high, unit 0 and the code TRIM_IN.
- **TRIM_LOAD and TRIM_IN outside OFF.** In the 16 drawn searches and in the TRIM_LOAD cases both
  take new random values at every CLK fall once the mode has left OFF; they must change nothing
  (the controller reads them only at the CLK fall before the mode leaves OFF).
- **Reset in the middle of a trim** (five cycles in, in phi2 of the last bit) and **of a rotation** (at unit 5, in
  phi1): OFF at once, as above; after the trim reset, a new search converges as in a clean start.
- **The model in RUN.** With the code at 16 and no offset, the gain over one rotation, from OUT at
  Vx = 0 and at Vx = 4.088 mV paired by unit, lies within 1% of 7, and VALID is high in phi2.
  This is a check of the wiring, not of the gain rows.

It prints a line `FAIL case: what` for each failed check, then `checks = N` and `failures = N`. A
case that fails stays in the bench and counts. A bench that hangs prints its failure and stops
after 20,000 cycles. RST_N starts high, so the first reset is an assertion with its edge.

How much it caught, on the controller of two cycles a bit (not repeated on the present one):
ten hand-made slips in copies of the RTL (rotation the wrong way, one
synchroniser stage, reset code 15, RUN from unit 1, the next bit not set, the search stopping at
bit 1, DONE not set by TRIM_LOAD, two TRIM_IN bits swapped, TPH stuck, the synchroniser reset to
ones) gave 29 to 2,820 failures each. On the routed netlist, 23 cells swapped one at a time (NAND
for NOR, inverter for buffer and the like) gave failures in 21; the other two changed no output
in 20,000 cycles of random inputs and resets, against the unchanged netlist. These trials ran
from build/logic_h/mut; they are not part of any target.

## The reset test (tb/wilrot_reset_tb.sv)
The reset test runs the controller alone in Icarus and watches its 17 outputs (PTR0..7, MODE0..1,
TPH, TRIM_OUT0..4, DONE) for x or z from the moment the reset has acted (50 ns after RST_N falls):
on every change of an output, and 50 ns after every CLK edge. Inputs are unknown wherever that is
legal:
- at power-up every input, CLK and RST_N too, is unknown; RST_N falls while CLK is still unknown;
- TRIM_LOAD is unknown while RST_N is low and known from the release on;
- TRIM_IN is unknown in every search (it is read only with TRIM_LOAD high);
- Q is unknown until the comparator's first decision, at the CLK rise that ends the first TPH = 1
  cycle, and again after each reset.

It covers a search and the RUN that follows, a reset in RUN, a production trim (TRIM_LOAD, code 22), and a
reset in the middle of a search. It prints `UNKNOWN output = x ...` once for each output found
unknown, then `unknown_outputs = N`, the number of outputs that were ever unknown (row
logic_reset). If it saw fewer than 11 TRIM cycles (the whole search and five cycles of the one that
is reset) or 20 RUN cycles it prints no figure, and the bench fails.

## Command bench logic (benches/logic.py)
It builds both tests with `iverilog -g2012` and runs them with `vvp`, in $SIGNOFF_DIR (or
build/logic/), and prints `failures` and `unknown_outputs` (figures logic.failures and
logic.unknown_outputs). It exits non-zero if a build or a run fails or if either line is missing;
build and run logs are kept beside the images.

## The logic fault (tests/faults/trim_q_sense.patch)
A deliberate test bug: the search clears the bit under test when Q is high instead of low. Every
search then ends on the wrong side of the cancelling code, and the bench gives 34 failures (row
logic_bench; run of the patch on the controller of one cycle a bit, build/lead/s1_fault_q). The [[fault]] entry trim_q_sense names it, with fails = "spec:logic_bench".

## The flow (flow/)
| file | what |
|---|---|
| flow/config.mk | the design for the flow's Makefile: RTL through read_slang, the die, the two corners, the repair settings |
| flow/constraint.sdc | clock, port budgets, derates |
| flow/post_cts.tcl | the timing repair after the clock tree |

`benches/flow.py` calls the flow's own Makefile (`make -C $FLOW_HOME DESIGN_CONFIG=flow/config.mk
WORK_HOME=... finish`) with two cores; everything it writes stays in the work folder under build/.
The flow's `make lvs` fails as installed, so it is not run.

- **Corners.** CORNERS = slow fast: slow is sky130_fd_sc_hd__ss_n40C_1v60, fast
  sky130_fd_sc_hd__ff_n40C_1v95, from the kit's Liberty. Both are loaded in every stage after
  synthesis, so placement, the tree, hold repair and the final report see both.
- **Derate.** 5%, early 0.95 and late 1.05, on cell and net delays.
- **Clock.** CLK at 100 kHz (10 us), 0.2 ns uncertainty, 0.5 ns transition before the tree.
- **Inputs.** Driven by a buf_2. Q comes from the comparator's latch, set at the CLK rise: up to
  1 us after the rise, read at the fall. TRIM_LOAD and TRIM_IN are static before the release: up
  to 1 us after the rise, and 0 as the least; they are read at a fall. RST_N is asynchronous: its delay is bounded to 1 us, and it has no hold
  or removal check (the synchroniser takes the release).
- **Outputs.** 10 fF each, settled 50 ns after the CLK rise (the output delay is the period less
  50 ns); TRIM_OUT0..4, the code, 50 ns after the CLK fall, before TRM closes D1 after it. The phases block latches PTR, MODE and TPH only in the break, after D1 (41.4 ns at
  ff_hot, 52.1 ns at tt) and most of D2; 50 ns keeps every output settled before any latch opens.
- **Repair after the tree.** The flow's own repair after the tree is off (SKIP_CTS_REPAIR_TIMING);
  post_cts.tcl sets `::clock_tree_built`, reads the SDC again (it then propagates the clock, so the
  repair times the tree as built), and runs the flow's repair with a hold margin of 0.2 ns, then
  the detailed placement. The SDC is passed as WILROT_SDC, because the flow unsets SDC_FILE by then.
- **Die.** 90 x 90 um, core 70 x 70 um, 31 pins, about 40% of the core filled after repair.

The bench reads its figures from the flow's own reports: the worst setup and hold slack over both
corners from the final report's metrics (logs/.../6_report.json, finish__timing__setup__ws and
finish__timing__hold__ws), and the router's violations (the DRC errors of the last routing
iteration, which must agree with the markers in reports/.../5_route_drc.rpt, plus antenna
violations). A missing report or figure fails the bench plainly. It prints setup_slack_ns,
hold_slack_ns, route_violations, drv_violations (slew, capacitance and fanout violations at the
end; no row reads it), and the two gate-level figures below.

**Gate level.** The routed netlist (results/.../6_final.v) runs the self-checking bench and the reset
test in Icarus with the kit's cell models (sky130_fd_sc_hd.v and primitives.v, FUNCTIONAL, a unit
delay a cell): figures gate_failures and gate_unknown_outputs (rows flow_gate_bench and
flow_gate_reset).

## Figures
Runs of 2026-12-25 on the controller of one cycle a bit and the model of that day.

| figure | value | run |
|---|---|---|
| logic.failures | 0 (4,506 checks) | signoff sim logic, build/lead/s1_logic, RTL |
| logic.unknown_outputs | 0 | the same run |
| flow.setup_slack_ns | 47.17 ns | signoff sim flow, build/lead/s1_flow, routed |
| flow.hold_slack_ns | 0.185 ns | the same run |
| flow.route_violations | 0 | the same run |
| flow.gate_failures | 0 | the same run, routed netlist |
| flow.gate_unknown_outputs | 0 | the same run, routed netlist |

The setup slack is that of the output budget: an output settles about 2.6 ns after its CLK edge at
the slow corner against the 50 ns allowed; register-to-register paths have almost the whole 10 us.
On the controller of two cycles a bit (runs of 2026-12-23), reported for each corner on its own
(OpenROAD on the final database with the flow's SPEF and this SDC, by hand, build/logic_h/chk.tcl),
the routed block gave
47.40 ns setup and 0.95 ns hold at slow, 49.08 ns setup and 0.19 ns hold at fast. The tightest hold
paths end on the search's registers (bit_idx, mode) at the fast corner.
