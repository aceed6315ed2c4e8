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

layout: sizing
	$(MAGIC) layout/pa_stack.tcl < /dev/null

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
