RECORDS_CONFIG := bench/records/records.toml
CROSSINGS_CONFIG := bench/records/crossings.toml
RECORDS := dr4_trim dr4_sp dr4_ps dr5_window dr6_isc250 dr6_isc100
CROSSING_CORNERS := ss_m40_1v8,ff_85_1v71,ss_85,ff_rc_high,ss_rc_low
CROSSING_BENCHES := cell_pm r4_brownout startup sh_loop charge_stop offset
WHOLE_CROSSINGS := x_voc13_b275 x_voc13_b42 x_voc40_b275 x_voc40_b42
JOBS ?= 6

.PHONY: records crossings crossings-blocks crossings-whole

# design-review runs too long for CI, at one corner (tt unless CORNER is given)
records: all
	signoff sim $(RECORDS_CONFIG) $(RECORDS) --corner $(CORNER) -j $(JOBS) --out build/records

# block benches at the crossings of the ranges, and the whole circuit at the ends of the array
# and battery ranges at tt and ss_cold
crossings: crossings-blocks crossings-whole

crossings-blocks: all
	signoff sim $(CROSSINGS_CONFIG) $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) -j $(JOBS) --out build/crossings/blocks

crossings-whole: all
	signoff sim $(RECORDS_CONFIG) $(WHOLE_CROSSINGS) --corner tt,ss_cold -j $(JOBS) --out build/crossings/whole
