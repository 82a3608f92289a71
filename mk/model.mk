MODEL_OUT := build/model

.PHONY: model-records

# the model over the array, light and battery ranges at one corner, on parameters that the model
# bench extracts there; too long a table for CI
model-records: all
	signoff sim $(CONFIG) model --corner $(CORNER) --out $(MODEL_OUT)/bench
	$(PYTHON) model/records.py $(MODEL_OUT)/bench/spec/model/$(CORNER) $(MODEL_OUT)/records.$(CORNER).txt
