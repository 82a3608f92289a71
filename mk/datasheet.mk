SIGNOFF_OUT ?= build/signoff
MODEL_RECORDS ?= build/model/records.tt.txt

.PHONY: datasheet

# plots and the row table of doc/datasheet.rst, from a finished signoff run of both configurations
# and from the model's records (make model-records); not run in CI. The records file is named by
# MODEL_RECORDS because mk/records.mk already uses RECORDS for its list of benches.
datasheet:
	$(PYTHON) doc/datasheet.py $(SIGNOFF_OUT) --records $(MODEL_RECORDS)
