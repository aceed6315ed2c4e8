PDK_ROOT ?= /opt/pdk
PDK = ihp-sg13g2
export PDK_ROOT PDK
export OMP_NUM_THREADS = 1

TCLSH ?= tclsh
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
CONFIG = signoff/pa_core.toml

.PHONY: all build sizing layout signoff test check-cdrain check-hand tech cwire clean

all: build signoff

build: sizing layout

sizing:
	$(TCLSH) sizing/size.tcl

KLAYOUT = klayout -zz

layout: sizing
	$(MAGIC) layout/pa_stack.tcl < /dev/null
	$(MAGIC) layout/pa_unit.tcl < /dev/null
	$(KLAYOUT) -r layout/extblock.py -rd gds=build/layout/pa_unit.gds
	$(MAGIC) layout/pa_core.tcl < /dev/null
	$(KLAYOUT) -r layout/extblock.py -rd gds=build/layout/pa_core.gds
	$(KLAYOUT) -r layout/labels.py -rd gds=build/layout/pa_core.gds -rd labels=build/layout/pa_core.labels.txt

signoff:
	signoff run $(CONFIG)

test: build
	$(TCLSH) tests/all.tcl
	$(MAKE) --no-print-directory check-cdrain

check-cdrain:
	signoff extract $(CONFIG) pa_stack
	$(TCLSH) sizing/check_cdrain.tcl

check-hand: sizing
	$(TCLSH) sizing/check_hand.tcl

tech:
	$(TCLSH) sizing/tech/characterise.tcl

cwire:
	signoff extract $(CONFIG) pa_stack
	$(TCLSH) sizing/cwire.tcl build/extracted/pa_stack.spice

clean:
	rm -rf build
