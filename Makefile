# =============================================================================
# Makefile : Hued modulator build and checks
# =============================================================================

ifndef PDK_ROOT
$(error PDK_ROOT must name the folder that holds sky130A)
endif
PYTHON   ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BUILD    := build
CELLS    := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=$(BUILD)/xschem/%.spice)
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlist modulator plots records check test signoff clean

# -----------------------------------------------------------------------------
# Default: netlist every leaf, then the modulator at tt
# -----------------------------------------------------------------------------
all: netlist modulator

netlist: $(NETLISTS)

# xschem wants a writable ~/.xschem, so it gets a home of its own under build/
$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(BUILD)/xschem $(BUILD)/home/.xschem
	HOME=$(abspath $(BUILD)/home) xschem --rcfile $(XSCHEMRC) -n -s -q -x \
	    --tcl 'set undo_type memory' -o $(BUILD)/xschem -N $*.spice $<
	@test -s $@

modulator: netlist
	signoff sim signoff/hued.toml modulator_dc --corner tt

# states and codes of the last tt run, committed as doc/modulator_dc_tt.png
plots:
	$(PYTHON) -m hued.plot_states \
	    $(BUILD)/signoff/hued.sim.modulator_dc/spec/modulator_dc/tt/waveform.txt \
	    doc/modulator_dc_tt.png --title "modulator_dc, tt, +0.25 FS, schematic"

# benches with printed figures and no row, which signoff run leaves out
RECORDS := ota_characterize ota_noise clockgen_timing bias_check dac_logic_check
records: netlist
	signoff sim signoff/hued.toml $(RECORDS) --corner tt,ss_cold,ff_hot

# -----------------------------------------------------------------------------
# Checks
# -----------------------------------------------------------------------------
check: test signoff

test:
	$(PYTHON) -m pytest -q tests

signoff: netlist
	@set -e; for config in $(CONFIGS); do signoff run $$config; done

clean:
	rm -rf $(BUILD)
