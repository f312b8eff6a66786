MAGIC ?= magic
PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout layout-picture
.DELETE_ON_ERROR:

layout: $(BUILD)/layout/core.gds

$(BUILD)/layout/core.gds: layout/core.tcl layout/resistor_marks.py
	@mkdir -p $(@D)
	rm -f $@
	cd $(@D) && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/core.tcl < /dev/null > magic.log 2>&1
	$(PYTHON_EXE) layout/resistor_marks.py $@

# the picture in doc/, remade by hand after a layout change
layout-picture: $(BUILD)/layout/core.gds
	$(PYTHON_EXE) layout/picture.py $< doc/core_layout.png
