SIGNOFF_OUT ?= build/signoff
MODEL_RECORDS ?= build/model/records.tt.txt
MODEL_RATIO ?= build/model/ratio.tt.txt
CROSSINGS_OUT ?= build/crossings/whole

.PHONY: datasheet

# plots and the row table of doc/datasheet.rst, from a finished signoff run of both configurations
# and from the model's records (make model-records); not run in CI. The records file is named by
# MODEL_RECORDS because mk/records.mk already uses RECORDS for its list of benches. The ratio plot
# draws the whole-circuit runs at tt over the model's curves: pump_pm, pump_spm and pump_sm of the
# signoff run, and the crossings of make crossings-whole where CROSSINGS_OUT holds them.
datasheet:
	$(PYTHON) doc/datasheet.py $(SIGNOFF_OUT) --records $(MODEL_RECORDS) --ratio $(MODEL_RATIO) \
	  --crossings $(CROSSINGS_OUT)
