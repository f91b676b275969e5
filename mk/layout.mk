MAGIC ?= magic
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout

layout: build/layout/ota.gds

# the script reads the ota's sizes from its schematic
build/layout/ota.gds: layout/ota.tcl blocks/ota.spice
	mkdir -p build
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/ota.tcl > build/layout.log 2>&1 || (tail -20 build/layout.log; exit 1)
	test -s $@

test: layout
