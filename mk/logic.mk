# Controller targets
# make logic   the controller's self-checking bench and reset test in Icarus (build/logic)
# make flow    the controller through the OpenROAD flow, sky130hd, then the bench and the reset
#              test on the routed netlist (build/flow)
.PHONY: logic flow

logic: deps
	$(PYTHON) benches/logic.py

flow: deps
	$(PYTHON) benches/flow.py
