CROSSING_CORNERS := ss_cold_3v6,ff_hot_3v0,ss_bcs,ff_wcs
CROSSING_BENCHES := csa_loop gm_loop servo_loop buffer startup tone chain level_up

.PHONY: crossings

# block benches at the crossings of the supply, temperature and passive ranges; outside CI
crossings: logic
	$(SIGNOFF) sim sweeps/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) --samples 0 -j $(JOBS) --out $(BUILD)/crossings > $(BUILD)/crossings.log 2>&1 || true
	tclsh scripts/crossings.tcl $(BUILD)/crossings $(BUILD)/crossings.log > doc/crossings.md
