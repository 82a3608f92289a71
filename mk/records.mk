RECORDS_CONFIG := bench/records/records.toml
CROSSINGS_CONFIG := bench/records/crossings.toml
RECORDS := dr4_trim dr4_sp dr4_ps dr5_window r4_whole dr6_isc250 dr6_isc100
CHARGE_STOP_RUNS := r5_at_stop r5_above_voc394 r5_above_voc294 r5_dark
CROSSING_CORNERS := ss_m40_1v8,ff_85_1v71,ss_85,ff_rc_high,ss_rc_low
CROSSING_BENCHES := cell_pm r4_brownout startup sh_loop charge_stop offset
WHOLE_CROSSINGS := x_voc13_b275 x_voc13_b42 x_voc40_b275 x_voc40_b42
JOBS ?= 6

.PHONY: records charge-stop-runs crossings crossings-blocks crossings-whole

# design-review runs too long for CI, at one corner (tt unless CORNER is given)
records: all
	signoff sim $(RECORDS_CONFIG) $(RECORDS) --corner $(CORNER) -j $(JOBS) --out build/records

# the charge stop in the whole circuit (R5): battery at the threshold, and above it at two array
# voltages and in the dark, at tt unless CORNER is given
charge-stop-runs: all
	signoff sim $(RECORDS_CONFIG) $(CHARGE_STOP_RUNS) --corner $(CORNER) -j $(JOBS) --out build/records/stop

# block benches at the crossings of the ranges, and the whole circuit at the ends of the array
# and battery ranges at tt and ss_cold
crossings: crossings-blocks crossings-whole

crossings-blocks: all
	signoff sim $(CROSSINGS_CONFIG) $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) -j $(JOBS) --out build/crossings/blocks

crossings-whole: all
	signoff sim $(RECORDS_CONFIG) $(WHOLE_CROSSINGS) --corner tt,ss_cold -j $(JOBS) --out build/crossings/whole

# convergence record: the whole-circuit benches at the reference tolerances of
# bench/records/convergence.toml and at those that their decks run at, every corner, compared
# figure by figure (doc/notes.rst)
CONVERGENCE_CONFIG := bench/records/convergence.toml
CONVERGENCE_BENCHES := pump_pm pump_spm pump_sm r2_window
CONVERGENCE_CORNERS := tt,ss_cold,ff_hot
CONVERGENCE_POSTS := pump_pm:whole,pump_spm:whole,pump_sm:whole,r2_window:window

.PHONY: convergence

convergence: all
	-signoff sim $(CONVERGENCE_CONFIG) $(CONVERGENCE_BENCHES) --corner $(CONVERGENCE_CORNERS) -j $(JOBS) --out build/convergence/reference
	-signoff sim $(CONFIG) $(CONVERGENCE_BENCHES) --corner $(CONVERGENCE_CORNERS) -j $(JOBS) --out build/convergence/trial
	$(PYTHON) bench/convergence.py build/convergence/reference build/convergence/trial \
	  --benches $(CONVERGENCE_POSTS) --corners $(CONVERGENCE_CORNERS)
