CROSSING_CORNERS := ss_cold_3v6,ff_hot_3v0,ss_bcs,ff_wcs,ss_bcs_cold,ff_wcs_hot
CROSSING_BENCHES := csa_loop gm_loop servo_loop buffer startup tone chain level_up
PASSIVE_CORNERS := ss_bcs,ff_wcs,ss_bcs_cold,ff_wcs_hot
PASSIVE_BENCHES := quadrature channel
MISMATCH_SAMPLES ?= 2

.PHONY: crossings mismatch comparator

# block benches at the crossings of the supply, temperature and passive ranges; outside CI
crossings: logic
	$(SIGNOFF) sim sweeps/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) --samples 0 -j $(JOBS) --out $(BUILD)/crossings > $(BUILD)/crossings.log 2>&1 || true
	tclsh scripts/crossings.tcl $(BUILD)/crossings $(BUILD)/crossings.log crossings > $(BUILD)/crossings.md
	$(SIGNOFF) sim sweeps/crossings.toml $(PASSIVE_BENCHES) --corner $(PASSIVE_CORNERS) --samples 0 -j $(JOBS) --out $(BUILD)/passives > $(BUILD)/passives.log 2>&1 || true
	tclsh scripts/crossings.tcl $(BUILD)/passives $(BUILD)/passives.log passives >> $(BUILD)/crossings.md
	cp $(BUILD)/crossings.md doc/crossings.md

# whole-channel mismatch runs with few samples; outside CI
mismatch: logic
	$(SIGNOFF) sim sweeps/mismatch.toml residue channel_mismatch --corner ss_cold --samples $(MISMATCH_SAMPLES) -j $(JOBS) --out $(BUILD)/mismatch > $(BUILD)/mismatch.log 2>&1 || true
	tclsh scripts/crossings.tcl $(BUILD)/mismatch $(BUILD)/mismatch.log mismatch > $(BUILD)/mismatch.md
	cp $(BUILD)/mismatch.md doc/mismatch.md
	$(SIGNOFF) sim sweeps/mismatch.toml recal --corner tt --samples $(MISMATCH_SAMPLES) -j $(JOBS) --out $(BUILD)/recal > $(BUILD)/recal.log 2>&1 || true
	tclsh scripts/crossings.tcl $(BUILD)/recal $(BUILD)/recal.log recal > $(BUILD)/recal.md
	cp $(BUILD)/recal.md doc/recal.md

# comparator offset over 20 samples and its kick at every corner; outside CI, about 80 core-minutes
comparator: logic
	$(SIGNOFF) sim sweeps/mismatch.toml comparator_offset -j $(JOBS) --out $(BUILD)/comparator > $(BUILD)/comparator.log 2>&1 || true
	tclsh scripts/crossings.tcl $(BUILD)/comparator $(BUILD)/comparator.log comparator > $(BUILD)/comparator.md
	cp $(BUILD)/comparator.md doc/comparator.md
