Design review: cases of the second review
=========================================

Three cases found by reading the plan and the specification held for the plan. Each is stated here
in short; the runs that answer them, with their figures, are rows of the project's review table,
docs/review.md ("Second review").

1. VALID and the sampling instant
---------------------------------
A VALID edge placed after settling by starved delays alone cannot fall between 3.1 and 5 us at every
corner, and a next stage sampling on VALID's fall had no guaranteed time before the feedback switch
opened. VALID now rises with phi2 and falls at the CLK rise at logic level, which is the sampling
instant; the SN and SO enables fall at least 20 ns later. The benches sample OUT at VALID's fall.

2. A trim that does nothing still passed the offset row
-------------------------------------------------------
With no mismatch at the typical and fast corners the search never met a real offset, and a stuck
code would have passed. A bench now puts +6 mV and -6 mV in series with the OTA's input at every
corner and requires the mean OUT offset after trim within the budgeted 1.5 mV; the gain bench holds
its own OUT offset after trim to the same 1.5 mV. The case found a real fault in the first cut (the
trim converged to a wrong code at the corners; notes/failures.md).

3. The cm bench lacked its zero readings
----------------------------------------
Two zero cycles per common mode, taken during recovery, left six units without a zero of their own.
At each common mode the cm bench now runs 2 recovery cycles, 8 cycles at Vx = 0 and 8 at 4.088 mV,
and pairs the readings by the unit read from the switch gates.
