LAYOUT_OUT ?= build/layout
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout
layout: $(LAYOUT_OUT)/dco.png

# magic waits on its console after a script error, so stdin is closed
$(LAYOUT_OUT)/dco.gds: layout/dco.tcl layout/draw.tcl ip/dco.spice
	@mkdir -p $(LAYOUT_OUT)
	LAYOUT_OUT=$(LAYOUT_OUT) magic -dnull -noconsole -rcfile $(MAGICRC) layout/dco.tcl \
		< /dev/null > $(LAYOUT_OUT)/magic.log 2>&1
	@grep -E '^(cell is|drc_errors)' $(LAYOUT_OUT)/magic.log
	@grep -q '^drc_errors = 0$$' $(LAYOUT_OUT)/magic.log || \
		{ echo "layout: Magic DRC not clean or not run, see $(LAYOUT_OUT)/magic.log"; exit 1; }
	@test -s $@ && test -s $(LAYOUT_OUT)/dco.ext.spice

$(LAYOUT_OUT)/dco.png: $(LAYOUT_OUT)/dco.gds layout/render.py
	$(PYTHON_EXE) layout/render.py $< $@
