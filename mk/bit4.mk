# channel at tt with the tone raised so that the drawn core's quadrature falls just under code 16,
# where the search crosses the bit-4 transition; outside CI, its record in doc/
# At 2.85 MHz the quadrature bench puts the extracted core's quadrature at code 13.6 and at
# 2.72 MHz at 16.4, so 2.745 MHz puts it near 15.9.
BIT4_TONE ?= 2.745e6
BIT4_RUN := $(BUILD)/bit4

.PHONY: bit4

bit4: logic layout
	$(SIGNOFF) sim signoff/vilcor.toml channel --corner tt --at ftone=$(BIT4_TONE) -j 1 --out $(BIT4_RUN) > $(BIT4_RUN).log 2>&1 || true
	tclsh scripts/bit4.tcl $(BIT4_RUN)/spec/values.csv $(BIT4_TONE) $(BIT4_RUN) doc/bit4-transition.md
