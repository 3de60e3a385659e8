# Wilrot model targets
# make model           the model bench at one corner (CORNER tt, ss or ff): block runs, the model
#                      in Icarus, one rotation pair on transistors; figures in build/model/bench
# make model-records   the model's long records at one corner: build/model/*.csv, records.txt
MODEL_CONFIG ?= signoff/wilrot.toml
MODEL_RUN     = build/model/records/spec/model_records/$(SIMCORNER)

.PHONY: model model-records

# progress every 30 s: the runs started so far in the bench's folder, with the transistor rotation's
# cycle, and the runs of the model in Icarus done so far (they print nothing until they end)
MODEL_WATCH = t0=$$(date +%s); while kill -0 $$pid 2>/dev/null; do sleep 30; runs=; \
	  for d in $(1)/*/; do [ -d "$$d" ] || continue; c=$$(grep -ho 'progress: cycle [0-9]*' "$$d/run.log" 2>/dev/null | tail -1); \
	    runs="$$runs $$(basename "$$d")$${c:+ (cycle $${c\#\#* })}"; done; \
	  logs=$$(cd $(1)/model 2>/dev/null && ls *.log 2>/dev/null | sed 's/\.log$$//' | tr '\n' ' '); \
	  echo "progress: $$(( $$(date +%s) - t0 )) s; runs:$${runs:- none yet}$${logs:+; model runs done: $$logs}"; done; wait $$pid

# the model's bench runs the transistor rotation with the drawn core and the controller (D-1)
model: deps rtl build/layout/wilrot_core.gds
	@rm -rf build/model/bench; $(SIGNOFF) sim $(MODEL_CONFIG) model --corner $(SIMCORNER) --samples 0 \
	  --out build/model/bench -j 1 & pid=$$!; $(call MODEL_WATCH,build/model/bench/spec/model/$(SIMCORNER))

model-records: deps build/layout/wilrot_core.gds
	@rm -rf build/model/records; $(SIGNOFF) sim $(MODEL_CONFIG) model_records --corner $(SIMCORNER) \
	  --samples 0 --out build/model/records -j 1 & pid=$$!; $(call MODEL_WATCH,$(MODEL_RUN))
	cp $(MODEL_RUN)/nonlinearity.csv $(MODEL_RUN)/trim_residual.csv $(MODEL_RUN)/noise_record.csv \
	  $(MODEL_RUN)/records.txt build/model/
