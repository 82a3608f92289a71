MODEL_OUT := build/model

.PHONY: model-records

# the model over the array, light and battery ranges at one corner, on parameters that the model
# bench extracts there: the mode map, each mode forced and the chosen one over the ratio (for
# doc/datasheet_ratio.png), and the model against the whole circuit at Voc 1.3 V (the figures of
# make crossings where build/crossings/whole holds them, else those recorded in
# doc/design_review.rst); too long a table for CI
model-records: all
	signoff sim $(CONFIG) model --corner $(CORNER) --out $(MODEL_OUT)/bench
	$(PYTHON) model/records.py $(MODEL_OUT)/bench/spec/model/$(CORNER) $(MODEL_OUT)/records.$(CORNER).txt \
	  --ratio $(MODEL_OUT)/ratio.$(CORNER).txt --compare $(MODEL_OUT)/voc13.$(CORNER).txt \
	  --crossings build/crossings/whole --corner $(CORNER) --jobs $(JOBS)
