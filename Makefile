PDK_ROOT ?= /opt/pdk
PDK = ihp-sg13g2
export PDK_ROOT PDK
export OMP_NUM_THREADS = 1

TCLSH ?= tclsh
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT = klayout -zz
CONFIG = signoff/pa_core.toml

SIZING_SOURCES = design/pa_core.tcl sizing/size.tcl $(wildcard sizing/lib/*.tcl sizing/tech/*.tcl models/*)
LAYOUT_SOURCES = $(wildcard layout/*.tcl layout/*.py layout/leaf/*.tcl)
PARAMS = build/sizing/pa_core.params.tcl

.PHONY: all build sizing layout views signoff rc-study test check-cdrain check-mim check-hand tech cwire clean

all: build signoff

build: sizing layout

# The layout takes minutes, so each stage is a file target and a second make
# remakes only what its sources changed.
sizing: $(PARAMS)

$(PARAMS): $(SIZING_SOURCES)
	$(TCLSH) sizing/size.tcl

layout: build/layout/pa_core.gds

build/layout/pa_stack.gds: $(PARAMS) $(LAYOUT_SOURCES)
	$(MAGIC) layout/pa_stack.tcl < /dev/null

build/layout/pa_unit.gds: build/layout/pa_stack.gds
	$(MAGIC) layout/pa_unit.tcl < /dev/null
	$(KLAYOUT) -r layout/extblock.py -rd gds=$@

build/layout/pa_core.gds: build/layout/pa_unit.gds
	$(MAGIC) layout/pa_core.tcl < /dev/null
	$(KLAYOUT) -r layout/extblock.py -rd gds=$@
	$(KLAYOUT) -r layout/labels.py -rd gds=$@ -rd labels=build/layout/pa_core.labels.txt

# Committed copies of the built netlists and LEF, held equal by signoff's rebuilt check
views: build
	mkdir -p netlist views
	cp build/netlist/pa_stack.spice build/netlist/pa_unit.spice build/netlist/pa_core.spice netlist/
	cp build/lef/pa_core.lef views/

signoff:
	signoff run $(CONFIG)

# The psat bench on the core extracted with wire resistance, which CI does not run
rc-study: build
	mkdir -p build/study
	sed 's/^parasitics = "c"$$/parasitics = "rc"/' $(CONFIG) > build/study/pa_core_rc.toml
	signoff sim build/study/pa_core_rc.toml psat --out build/study/rc

test: build
	$(TCLSH) tests/all.tcl
	$(MAKE) --no-print-directory check-cdrain
	$(MAKE) --no-print-directory check-mim

check-cdrain:
	signoff extract $(CONFIG) pa_stack
	$(TCLSH) sizing/check_cdrain.tcl

# signoff's drc counts pa_unit's MIM on its own and again in pa_core, so the core's own total
# stands in for MIM.gR.
check-mim: build/layout/pa_core.gds
	$(KLAYOUT) -r layout/mim_area.py -rd gds=build/layout/pa_core.gds -rd pdk_root=$(PDK_ROOT)

# The schematic has no wiring at X, so the hand check sizes the design without it and holds
# that point's predictions to its own decks.
check-hand:
	mkdir -p build/hand
	sed 's/^xwire_ff .*/xwire_ff 0/' design/pa_core.tcl > build/hand/design.tcl
	$(TCLSH) sizing/size.tcl -design build/hand/design.tcl -out build/hand
	$(TCLSH) sizing/check_hand.tcl -params build/hand/sizing/pa_core.params.tcl \
		-decks build/hand/sizing/check -out build/hand/check

tech:
	$(TCLSH) sizing/tech/characterise.tcl

cwire:
	signoff extract $(CONFIG) pa_stack
	$(TCLSH) sizing/cwire.tcl build/extracted/pa_stack.spice

clean:
	rm -rf build
