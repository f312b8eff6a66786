BUILD ?= build
IVERILOG ?= iverilog
VVP ?= vvp

LOGIC_RTL := rtl/cal_fsm.sv
LOGIC_BENCHES := $(wildcard tests/logic/*_tb.sv)

.PHONY: logic logic-test

logic: $(BUILD)/logic/cal_fsm.vvp

# ngspice's d_cosim loads this through ivlng
$(BUILD)/logic/cal_fsm.vvp: $(LOGIC_RTL)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s cal_fsm -o $@ $(LOGIC_RTL)

$(BUILD)/logic/%_tb.vvp: tests/logic/%_tb.sv $(LOGIC_RTL)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s $*_tb -o $@ $(LOGIC_RTL) $<

logic-test: $(patsubst tests/logic/%.sv,$(BUILD)/logic/%.vvp,$(LOGIC_BENCHES))
	@for bench in $^; do \
		echo "$(VVP) -n -q $$bench"; \
		$(VVP) -n -q $$bench || exit 1; \
	done
