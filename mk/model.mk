# Wilrot model targets
# make model           the model bench at one corner (CORNER tt, ss or ff): block runs, the model
#                      in Icarus, one rotation pair on transistors; figures in build/model/bench
# make model-records   the model's long records at one corner: build/model/*.csv, records.txt
MODEL_CONFIG ?= signoff/wilrot.toml
MODEL_RUN     = build/model/records/spec/model_records/$(SIMCORNER)

.PHONY: model model-records

model: deps rtl
	@rm -rf build/model/bench; $(SIGNOFF) sim $(MODEL_CONFIG) model --corner $(SIMCORNER) --samples 0 \
	  --out build/model/bench -j 1

model-records: deps
	@rm -rf build/model/records; $(SIGNOFF) sim $(MODEL_CONFIG) model_records --corner $(SIMCORNER) \
	  --samples 0 --out build/model/records -j 1
	cp $(MODEL_RUN)/nonlinearity.csv $(MODEL_RUN)/trim_residual.csv $(MODEL_RUN)/noise_record.csv \
	  $(MODEL_RUN)/records.txt build/model/
