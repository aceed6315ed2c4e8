PDK_ROOT ?= /opt/pdk
PDK = ihp-sg13g2
export PDK_ROOT PDK
export OMP_NUM_THREADS = 1

TCLSH ?= tclsh
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT = klayout -zz
CONFIG = signoff/pa_core.toml
UNIT_CONFIG = signoff/pa_unit.toml

SIZING_SOURCES = design/pa_core.tcl sizing/size.tcl $(wildcard sizing/lib/*.tcl sizing/tech/*.tcl models/*)
LAYOUT_SOURCES = $(wildcard layout/*.tcl layout/*.py layout/leaf/*.tcl)
PARAMS = build/sizing/pa_core.params.tcl
CORE_GDS = build/layout/pa_core.gds

.PHONY: all build sizing layout views signoff rc-study study test check-cdrain check-plates check-hand tech cwire clean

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
	$(KLAYOUT) -r layout/fill.py -rd gds=$@ -rd keepout=build/layout/pa_core.keepout.txt $@

# Committed copies of the built netlists and LEF, held equal by signoff's rebuilt check
views: build
	mkdir -p netlist views
	cp build/netlist/pa_stack.spice build/netlist/pa_unit.spice build/netlist/pa_core.spice netlist/
	cp build/lef/pa_core.lef views/

# Both verdicts are printed, and a failure of either fails the target
signoff:
	status=0; \
	signoff run $(UNIT_CONFIG) || status=1; \
	signoff run $(CONFIG) || status=1; \
	exit $$status

# The psat bench at tt and ss_hot_low on the core extracted with wire resistance, which CI does not run
rc-study: build
	mkdir -p build/study
	sed 's/^parasitics = "c"$$/parasitics = "rc"/' $(CONFIG) > build/study/pa_core_rc.toml
	signoff sim build/study/pa_core_rc.toml psat --corner tt,ss_hot_low --out build/study/rc

# The design on its schematic with the drawn wiring as capacitors, at the three CI corners, and
# psat at tt with four times the bypass plates, for what the ripple costs. The bypass study takes
# copies of the benches that include its own bench files.
STUDY_BENCHES = quiescent psat stress gain
study: $(PARAMS)
	rm -rf build/study
	mkdir -p build/study/bypass4/benches
	$(TCLSH) sizing/size.tcl -out build/study/bypass4 -bypass-scale 4
	for deck in benches/*.sp; do \
		sed "s#\$$ROOT/build/sizing/#\$$ROOT/build/study/bypass4/sizing/#" $$deck > build/study/bypass4/$$deck; \
	done
	sed "s#deck = \"benches/#deck = \"build/study/bypass4/benches/#" $(CONFIG) > build/study/bypass4/pa_core.toml
	for bench in $(STUDY_BENCHES); do \
		signoff sim $(CONFIG) $$bench --schematic -D netlist=build/wired/netlist \
			--out build/study/$$bench > build/study/$$bench.txt 2>&1 & \
	done; \
	signoff sim build/study/bypass4/pa_core.toml psat --schematic --corner tt \
		-D netlist=build/study/bypass4/wired/netlist --out build/study/psat_bypass4 > build/study/psat_bypass4.txt 2>&1; \
	wait
	tail -n 4 build/study/*.txt

test: build
	$(TCLSH) tests/all.tcl
	$(MAKE) --no-print-directory check-cdrain
	$(MAKE) --no-print-directory check-plates
	$(MAKE) --no-print-directory check-hand

check-cdrain:
	signoff extract $(UNIT_CONFIG) pa_stack
	$(TCLSH) sizing/check_cdrain.tcl

# The kit's Slt.i passes a plate over 35 um x 35 um that has no slits at all, and a MIM may carry
# none, so metal plates stay within 35 um and MIM plates within 33.8 um.
check-plates: $(CORE_GDS)
	$(KLAYOUT) -r layout/plate_width.py -rd gds=$(CORE_GDS)

# The hand-check decks run the schematic with the drawn wiring as capacitors (build/wired), the
# design point the tool sizes for.
check-hand: $(PARAMS)
	$(TCLSH) sizing/check_hand.tcl

tech:
	$(TCLSH) sizing/tech/characterise.tcl

cwire:
	signoff extract $(UNIT_CONFIG) pa_stack
	$(TCLSH) sizing/cwire.tcl build/extracted/pa_stack.spice

clean:
	rm -rf build
