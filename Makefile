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

.PHONY: all netlists ctrl demo check test signoff clean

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
	@for config in $(CONFIGS); do \
	    case $$config in *.limits.toml) continue;; esac; \
	    echo "signoff run $$config"; \
	    $(SIGNOFF) run $$config || exit 1; \
	done

check: all test signoff

clean:
	rm -rf build
