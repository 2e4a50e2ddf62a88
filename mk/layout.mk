# the drawn cells, one batch Magic script each on the kit's generators and layout/lib.tcl, and
# their pictures for doc/

MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYER_PROPERTIES := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp
LAYOUT_CELLS := espel_core espel_comp espel_ls espel_drv

.PHONY: layout layout-png
layout: $(LAYOUT_CELLS:%=build/layout/%.gds)

# Magic reports a failed script only in its log, so the rule checks that log; the core's run
# also writes its comparator
build/layout/%.gds: layout/%.tcl layout/lib.tcl
	@mkdir -p $(@D)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGIC_RC) $< </dev/null >$(@D)/$*.log 2>&1
	@! grep -q '^Error' $(@D)/$*.log && test -s $@ || { tail -20 $(@D)/$*.log; rm -f $@; exit 1; }

build/layout/espel_comp.gds: build/layout/espel_core.gds
	@test -s $@

layout-png: $(LAYOUT_CELLS:%=doc/%_layout.png)

doc/%_layout.png: build/layout/%.gds plots/layout_png.py
	$(PYTHON_EXE) plots/layout_png.py $< $@ $(LAYER_PROPERTIES)
