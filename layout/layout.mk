LAYOUT_OUT ?= build/layout
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC = magic -dnull -noconsole -rcfile $(MAGICRC)

.PHONY: layout drawn

# what the DCO's configuration reads
drawn: $(LAYOUT_OUT)/dco.gds $(LAYOUT_OUT)/dco.pex.spice $(LAYOUT_OUT)/lvs/dco.spice

layout: drawn $(LAYOUT_OUT)/dco.png

# magic waits on its console after a script error, so stdin is closed. A failed step leaves no
# target behind, since magic exits 0 after an error
$(LAYOUT_OUT)/dco.gds: layout/dco.tcl layout/draw.tcl ip/dco.spice
	@mkdir -p $(LAYOUT_OUT)
	@rm -f $@
	LAYOUT_OUT=$(LAYOUT_OUT) $(MAGIC) layout/dco.tcl < /dev/null > $(LAYOUT_OUT)/magic.log 2>&1
	@grep -E '^(cell is|drc_errors)' $(LAYOUT_OUT)/magic.log
	@grep -q '^drc_errors = 0$$' $(LAYOUT_OUT)/magic.log || \
		{ echo "layout: Magic DRC not clean or not run, see $(LAYOUT_OUT)/magic.log"; rm -f $@; exit 1; }
	@test -s $@

$(LAYOUT_OUT)/dco.pex.spice: $(LAYOUT_OUT)/dco.gds layout/extract.tcl ip/dco.spice
	@rm -f $@
	LAYOUT_OUT=$(abspath $(LAYOUT_OUT)) $(MAGIC) layout/extract.tcl < /dev/null > $(LAYOUT_OUT)/extract.log 2>&1
	@test -s $@ || { echo "layout: no extraction, see $(LAYOUT_OUT)/extract.log"; exit 1; }

# the schematic less its wire estimates, which the extraction replaces
$(LAYOUT_OUT)/lvs/dco.spice: ip/dco.spice
	@mkdir -p $(dir $@)
	sed '/^cw/d' $< > $@

$(LAYOUT_OUT)/dco.png: $(LAYOUT_OUT)/dco.gds layout/render.py
	$(PYTHON_EXE) layout/render.py $< $@
