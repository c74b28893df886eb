# Slice layout

.PHONY: layout
layout: build/layout/slice.mag

# Magic writes into the folder it runs in, so the script names no absolute path.
build/layout/slice.mag: layout/slice.tcl
	@mkdir -p $(@D)
	cd $(@D) && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	  ../../layout/slice.tcl < /dev/null > magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	@grep -q '^slice: drawn' $(@D)/magic.log || { tail -20 $(@D)/magic.log; echo "layout: slice not drawn" >&2; exit 1; }
	@grep '^slice:' $(@D)/magic.log

# Picture of the slice for the documents, from the GDS that signoff's extraction writes
.PHONY: layout-plot
layout-plot: layout
	signoff extract signoff/slice.toml slice
	$(PYTHON_EXE) -m mocspan.layout_plot build/extracted/slice.gds doc/plots/slice_layout.png
