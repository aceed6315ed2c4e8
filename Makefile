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

.PHONY: all build sizing layout views signoff rc-study rc-nets stack-rc drive-limits en-edges settle study test check-cdrain check-plates check-hand tech cwire clean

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
	$(TCLSH) sizing/gatepath.tcl build/layout/pa_core.gatepath.tcl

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
# Every row of the core at the three corners on its rc extraction, which CI cannot hold: one
# extraction for all benches but the two-tone one, whose row the run then lists as failed.
rc-study: build
	mkdir -p build/study
	$(TCLSH) sizing/rc_config.tcl $(CONFIG) twotone > build/study/pa_core_rc.toml
	signoff run build/study/pa_core_rc.toml --only lvs,pex,spec,goals -v > build/study/rc.txt 2>&1; \
		tail -n 40 build/study/rc.txt

# After rc-study: the psat bench at tt on its rc netlist with the pieces of one group of nets
# joined to their ports, for what each group's wiring resistance costs, and the gate path's
# resistance from the input impedance with and without the INP and INN pieces
RC_RUN = build/signoff/pa_core_rc/spec/psat/tt
RC_GROUPS = gates:INP,INN vss:VSS drains:DP1,DN1,DP2,DN2,DP3,DN3,DP4,DN4
rc-nets:
	test -f $(RC_RUN)/cells.spice
	rm -rf build/study/rc_nets
	for group in $(RC_GROUPS) rc_z: gates_z:INP,INN; do \
		name=$${group%%:*}; nets=$$(echo $${group#*:} | tr , ' '); dir=build/study/rc_nets/$$name; \
		mkdir -p $$dir; \
		if [ -n "$$nets" ]; then $(TCLSH) sizing/join_pieces.tcl $(RC_RUN)/cells.spice $$nets > $$dir/cells.spice \
			|| exit 1; else cp $(RC_RUN)/cells.spice $$dir/; fi; \
		case $$name in \
		*_z) sed -n '1,/^\.include cells\.spice$$/p' $(RC_RUN)/run.sp > $$dir/run.sp; \
			sed "1d; s#\$$ROOT#$(CURDIR)#" benches/study/gate_z.sp >> $$dir/run.sp;; \
		*) cp $(RC_RUN)/run.sp $$dir/;; \
		esac; \
	done
	for dir in build/study/rc_nets/*; do \
		(cd $$dir && SPICE_USERINIT_DIR=$(CURDIR)/build/signoff/pa_core_rc/spice OMP_NUM_THREADS=1 \
			ngspice -b run.sp > run.log 2>&1) & \
	done; wait
	grep -H "pout_4on_dbm\|de_4on_pct\|zin_re_ohm" build/study/rc_nets/*/run.log

# One unit's stack at tt into benches/study/stack_gm.sp, extracted with capacitance, with rc,
# and with rc less its VSS pieces: what the stack's own wiring resistance costs
STACK_RC = build/study/stack_rc
stack-rc: build
	rm -rf $(STACK_RC)
	mkdir -p $(STACK_RC)
	cp $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/.spiceinit $(STACK_RC)/
	sed 's/parasitics = "rc"/parasitics = "c"/' $(UNIT_CONFIG) > $(STACK_RC)/pa_unit_c.toml
	signoff extract $(STACK_RC)/pa_unit_c.toml pa_stack
	cp build/extracted/pa_stack.spice $(STACK_RC)/c.spice
	signoff extract $(UNIT_CONFIG) pa_stack
	cp build/extracted/pa_stack.spice $(STACK_RC)/rc.spice
	$(TCLSH) sizing/join_pieces.tcl $(STACK_RC)/rc.spice VSS > $(STACK_RC)/rc_vss.spice
	for net in c rc rc_vss; do \
		sed "s#\$$NETLIST#$(CURDIR)/$(STACK_RC)/$$net.spice#" benches/study/stack_gm.sp > $(STACK_RC)/$$net.sp; \
		(cd $(STACK_RC) && ngspice -b $$net.sp > $$net.log 2>&1) & \
	done; wait
	for net in c rc rc_vss; do grep -H "^stack" $(STACK_RC)/$$net.log || exit 1; done

# psat and stress at ff_cold_high, the corner of the most stress, at drives under the saturating
# one, for the largest drive at which each state holds its devices at 1.5 V
DRIVES = 0.2,0.25,0.3,0.35,0.4,0.45,0.5,0.55
drive-limits: build
	rm -rf build/study/drive
	mkdir -p build/study/drive
	for bench in psat stress; do \
		signoff sim $(CONFIG) $$bench --corner ff_cold_high --at vdrive=$(DRIVES) --out build/study/drive/$$bench \
			> build/study/drive/$$bench.txt 2>&1 & \
	done; wait
	for log in build/study/drive/*/spec/*/*/run.log; do \
		echo "$$log"; grep "on_dbm = \|_peak_all_v = \|vsw_peak_v = " $$log || exit 1; \
	done

# EN stepped from 4 on to 1 and back under the saturating drive, one unit every 160 periods, on the
# schematic at tt and ff_cold_high: about 40 minutes a corner (doc/core_layout.md, EN edges)
en-edges: $(PARAMS)
	rm -rf build/study/en_edges
	mkdir -p build/study/en_edges
	cp $(CONFIG) build/study/en_edges/pa_core.toml
	printf '\n[[bench]]\nname = "en_edge"\ndeck = "benches/study/en_edge.sp"\ncell = "pa_core"\nminutes = 60\n' \
		>> build/study/en_edges/pa_core.toml
	for corner in tt ff_cold_high; do \
		signoff sim build/study/en_edges/pa_core.toml en_edge --schematic --corner $$corner \
			--out build/study/en_edges/$$corner > build/study/en_edges/$$corner.txt 2>&1 & \
	done; wait
	for corner in tt ff_cold_high; do \
		log=build/study/en_edges/$$corner/spec/en_edge/$$corner/run.log; \
		if grep -H "^Error" $$log; then exit 1; fi; \
		grep -H "^en_\|_peak_[0-9]to[0-9]_v" $$log || exit 1; \
	done

# The psat bench's supply current period by period over 32 periods, on the schematic at tt
settle: $(PARAMS)
	mkdir -p build/study/settle
	sed 's#deck = "benches/psat.sp"#deck = "benches/study/settle.sp"#' $(CONFIG) > build/study/settle/pa_core.toml
	signoff sim build/study/settle/pa_core.toml psat --schematic --corner tt --out build/study/settle/out \
		> build/study/settle/run.txt 2>&1; grep '^period' build/study/settle/out/spec/psat/tt/run.log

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
