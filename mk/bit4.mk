# channel at tt with the tone raised so that the drawn core's quadrature falls just under code 16,
# where the search crosses the bit-4 transition; outside CI, its record in doc/
# At 2.72 MHz the enc bench's trials on the extracted core put quadrature at code 16.4 (89.3
# degrees at 16, 91.1 at 17), and 1.2 % more tone moves it down by about half a step.
BIT4_TONE ?= 2.75e6
BIT4_RUN := $(BUILD)/bit4

.PHONY: bit4

bit4: logic layout
	$(SIGNOFF) sim signoff/vilcor.toml channel --corner tt --at ftone=$(BIT4_TONE) -j 1 --out $(BIT4_RUN) > $(BIT4_RUN).log 2>&1 || true
	tclsh scripts/bit4.tcl $(BIT4_RUN)/spec/values.csv $(BIT4_TONE) $(BIT4_RUN) doc/bit4-transition.md
