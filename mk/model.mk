OPENVAF ?= openvaf
MODEL_BUILD := $(BUILD)/model
MODEL_BENCH := $(MODEL_BUILD)/bench
MODEL_PARAMETERS := $(MODEL_BENCH)/spec/model/tt/parameters.txt

.PHONY: model model-linearity model-pileup

model: $(MODEL_BUILD)/vilcor.osdi

$(MODEL_BUILD)/vilcor.osdi: model/vilcor.va
	@mkdir -p $(@D)
	$(OPENVAF) model/vilcor.va -o $@

# one model bench run at tt gives both records their parameters; its failure reaches the records
$(MODEL_BENCH).log: model/vilcor.va scripts/model.tcl scripts/enc.tcl
	@mkdir -p $(@D)
	$(SIGNOFF) sim signoff/vilcor.toml model --corner tt -j 2 --out $(MODEL_BENCH) > $@ 2>&1 || true

# long records on the model, outside CI; a failed record is written as such
model-linearity: $(MODEL_BUILD)/vilcor.osdi $(MODEL_BENCH).log
	tclsh scripts/model.tcl linearity $(MODEL_PARAMETERS) $(MODEL_BUILD)/vilcor.osdi doc/model-linearity.md

model-pileup: $(MODEL_BUILD)/vilcor.osdi $(MODEL_BENCH).log
	tclsh scripts/model.tcl pileup $(MODEL_PARAMETERS) $(MODEL_BUILD)/vilcor.osdi doc/model-pileup.md
