# ravslice build
BLOCKS   := ladder preamp follower latch phases bias
RCFILE   := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM   := xschem -n -s -q -x --rcfile $(RCFILE)
SIGNOFF  := signoff
CONFIGS  := $(wildcard signoff/*.toml)
SIM_NETS := $(BLOCKS:%=build/sim/%.spice)
LVS_NETS := $(BLOCKS:%=build/lvs/%.spice)

export TMPDIR := /tmp
export TERM ?= xterm

.PHONY: all netlists ctrl demo check test signoff clean window crossings power-codes datasheet-plots

all: netlists ctrl

netlists: $(SIM_NETS) $(LVS_NETS)

# simulation netlists keep junction areas and wire loads
build/sim/%.spice: blocks/%.sch | $(HOME)/.xschem
	@mkdir -p $(@D)
	$(XSCHEM) --tcl 'set undo_type memory' -o $(@D) -N $*.raw $< > $(@D)/$*.log 2>&1
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' \
	    $(@D)/$*.raw > $@
	rm -f $(@D)/$*.raw
	grep -q '^\.subckt $* ' $@

# LVS netlists drop the wire loads (lvs_ignore) and junction areas
build/lvs/%.spice: blocks/%.sch | $(HOME)/.xschem
	@mkdir -p $(@D)
	$(XSCHEM) --tcl 'set undo_type memory; set lvs_netlist 1; set lvs_ignore 1' \
	    -o $(@D) -N $*.spice $< > $(@D)/$*.log 2>&1
	grep -q '^\.subckt $* ' $@

$(HOME)/.xschem:
	mkdir -p $@

ctrl: build/ctrl/ctrl.spice

build/ctrl/ctrl.spice: rtl/ctrl.sv scripts/synth_ctrl.tcl scripts/spice_from_verilog.tcl
	@mkdir -p $(@D)
	yosys -q -c scripts/synth_ctrl.tcl > $(@D)/yosys.log 2>&1 || (tail -20 $(@D)/yosys.log; exit 1)
	tclsh scripts/spice_from_verilog.tcl build/ctrl/ctrl_synth.v $@

demo: all
	tclsh scripts/demo.tcl

test:
	tclsh tests/run.tcl

signoff: all
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	@status=0; for config in $(CONFIGS); do \
	    case $$config in *.limits.toml) continue;; esac; \
	    echo "signoff run $$config"; \
	    $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

check: all test signoff

# Sampling window and phase timing at the four corners, for the README
window: all
	@for corner in tt ss_cold ss_hot ff_hot; do \
	    $(SIGNOFF) sim signoff/ravslice.toml window --corner $$corner \
	        --out build/window/$$corner | head -1 || exit 1; \
	done

# Active power at every bias code, at tt, for the datasheet
POWER_CODES := 0 1 2 3 4 5 6 7
power-codes: all
	@mkdir -p build/power
	@for code in $(POWER_CODES); do echo $$code; done | xargs -P 2 -n 1 sh -c \
	    'RAVSLICE_BIAS_CODE=$$0 $(SIGNOFF) sim signoff/ravslice.toml power --corner tt \
	        --out build/power/code$$0 > build/power/code$$0.log 2>&1; \
	    echo "code $$0: $$(grep -h "p_mw\|wrong_codes" build/power/code$$0.log | tr "\n" " ")"'

# Datasheet plots from the last sign-off run of the macro
PLOT_SPEC ?= build/signoff/ravslice/spec
PLOT_RUN  ?= the last signoff run
datasheet-plots:
	tclsh scripts/datasheet_plots.tcl $(PLOT_SPEC) "$(PLOT_RUN)"

# Shortest benches at the crossings of the supply, temperature and passive ranges
CROSSINGS        := ss_cold_high ff_hot_low ff_cold_low ss_cold_rc_low ff_hot_rc_high
CROSSING_BENCHES := loops startup window pd overdrive ladder
crossings: all
	@mkdir -p build/crossings
	@for corner in $(CROSSINGS); do \
	    for bench in $(CROSSING_BENCHES); do echo "$$bench $$corner"; done; \
	done | xargs -P 4 -n 2 sh -c '$(SIGNOFF) sim crossings/crossings.toml $$0 --corner $$1 \
	    --out build/crossings/$$0-$$1 > build/crossings/$$0-$$1.log 2>&1; \
	    echo "$$0 $$1: $$(head -1 build/crossings/$$0-$$1.log)"'

clean:
	rm -rf build

# Preamplifier switch and memory runs, one corner after another
PREAMP_CORNERS := tt ss_cold ss_hot ff_hot

.PHONY: preamp-memory

preamp-memory: netlists
	@status=0; for corner in $(PREAMP_CORNERS); do \
	    $(SIGNOFF) sim signoff/ravslice.toml preamp_memory --corner $$corner \
	        --out build/preamp_memory/$$corner || status=1; \
	done; exit $$status

# Drawn slice: layout from its Tcl script, LVS schematic from the leaves
SLICE_LEAVES := preamp follower latch phases
MAGICRC      := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout layout-snapshot

all: layout

layout: build/layout/slice.gds

build/lvs/slice.spice: $(SLICE_LEAVES:%=build/lvs/%.spice) spice/slice.spice
	cat $^ > $@

# The slice's simulation netlist keeps the leaves' wire loads
build/sim/slice.spice: $(SLICE_LEAVES:%=build/sim/%.spice) spice/slice.spice
	cat $^ > $@

netlists: build/sim/slice.spice build/lvs/slice.spice

# The block scripts read their device sizes from the leaves' LVS netlists
LAYOUT_SCRIPTS := layout/slice.tcl layout/phases.tcl layout/preamp.tcl layout/latch.tcl

build/layout/slice.gds: $(LAYOUT_SCRIPTS) build/lvs/slice.spice
	@mkdir -p $(@D)
	rm -f $@
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/slice.tcl \
	    < /dev/null > slice.log 2>&1
	@grep -e '^slice layout:' -e '^Error' $(@D)/slice.log
	@! grep -q '^Error' $(@D)/slice.log
	test -s $@

# Wiring budgets of the drawn slice from its extraction
.PHONY: layout-report

layout-report: layout build/lvs/slice.spice
	$(SIGNOFF) extract signoff/slice.toml slice
	tclsh scripts/wire_report.tcl build/extracted/slice.spice

layout-snapshot: build/layout/slice.gds
	klayout -zz -r layout/snapshot.py -rd gds=$< -rd png=doc/slice_layout.png

# Model DNL and INL from a slow ramp, for the datasheet
DNL_PARAMETERS ?= doc/dnl_parameters.txt

.PHONY: dnl

dnl:
	tclsh scripts/dnl.tcl $(DNL_PARAMETERS) build/dnl build/dnl/dnl.png
	cp build/dnl/dnl.png doc/dnl.png
	cp build/dnl/dnl.txt doc/dnl.txt

# Leaf schematics from their generator scripts, with the drawn slice's wire loads
SCHEMATIC_SCRIPTS := preamp follower latch phases

.PHONY: schematics wire-loads

schematics:
	@for block in $(SCHEMATIC_SCRIPTS); do \
	    tclsh scripts/schematics/$$block.tcl blocks/$$block.sch || exit 1; \
	done

# Wire loads from the drawn slice's extraction, then the schematics that carry them
wire-loads: layout-report
	tclsh scripts/wire_loads.tcl build/extracted/slice.spice spice/slice.spice \
	    scripts/schematics/wire_loads.tcl
	$(MAKE) schematics

# Auto-zero residual and gain at the strobe from injected offsets, at nominal devices
RESIDUAL_CORNERS := tt ss_cold ss_hot

.PHONY: residual

residual: all
	@mkdir -p build/residual
	@for corner in $(RESIDUAL_CORNERS); do echo $$corner; done | xargs -P 3 -n 1 sh -c \
	    '$(SIGNOFF) sim signoff/ravslice.toml residual --corner $$0 --out build/residual/$$0 \
	        > build/residual/$$0.log 2>&1; echo "$$0: $$(head -1 build/residual/$$0.log)"'

# Active power at tt and the top code, split by block, for the design notes
.PHONY: power-split

power-split: all
	RAVSLICE_SUPPLY_SPLIT=1 $(SIGNOFF) sim signoff/ravslice.toml power --corner tt \
	    --out build/power_split | head -1
	grep -h '^# supply' build/power_split/spec/power/tt/command.log
