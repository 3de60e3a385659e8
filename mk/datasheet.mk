# Datasheet targets
# make datasheet RUN=<signoff folder> [RUNNAME="..."] [RECORDS=<model records>] [RECORDSNAME="..."]
#   doc/datasheet.md and doc/plots/*.png from that run's spec/ tables and logs, and the model's
#   records where they exist (defaults: the last signoff run, build/model)
RUN         ?= build/signoff/wilrot
RUNNAME     ?=
RECORDS     ?= build/model
RECORDSNAME ?=

.PHONY: datasheet
datasheet: deps
	$(PYTHON) scripts/datasheet.py $(RUN) --model $(RECORDS) $(if $(RUNNAME),--name "$(RUNNAME)") \
	  $(if $(RECORDSNAME),--model-name "$(RECORDSNAME)")

# make readme-results RUNS="<signoff folders>" RUNNAME="..."
#   README's results tables from those runs' spec/table.md
RUNS ?= build/signoff/wilrot build/signoff/wilrot_core
.PHONY: readme-results
readme-results:
	$(PYTHON) scripts/readme_results.py $(RUNS) --name "$(or $(RUNNAME),$(error name the run: RUNNAME=...))"
