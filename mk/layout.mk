# core layout from the Magic script
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

.PHONY: layout
layout: build/gds/core.gds

# Magic waits on its console after a script error, so it reads from /dev/null
build/gds/core.gds: layout/core.tcl layout/resistors.py $(NETLISTS)
	@mkdir -p build/gds
	rm -f $@
	cd build/gds && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/core.tcl < /dev/null > core.log 2>&1
	@test -s $@ || { tail -20 build/gds/core.log; exit 1; }

# picture of the layout for the documents, committed (doc/core_layout.png)
PYTHON_EXE ?= python3

.PHONY: layout-png
layout-png: build/gds/core.gds
	$(PYTHON_EXE) tools/layout_png.py $< doc/core_layout.png 700
