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

.PHONY: all setup netlist layout gds layout-png modulator plots records check test signoff clean

# -----------------------------------------------------------------------------
# Default: netlist every leaf, then the modulator at tt
# -----------------------------------------------------------------------------
all: setup netlist modulator

# Python packages of the measurement code, the model and the tests
setup: $(BUILD)/requirements.stamp

$(BUILD)/requirements.stamp: requirements.txt
	@mkdir -p $(BUILD)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	@touch $@

netlist: $(NETLISTS)

# xschem wants a writable ~/.xschem, so it gets a home of its own under build/
$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(BUILD)/xschem $(BUILD)/home/.xschem
	HOME=$(abspath $(BUILD)/home) xschem --rcfile $(XSCHEMRC) -n -s -q -x \
	    --tcl 'set undo_type memory' -o $(BUILD)/xschem -N $*.spice $<
	@test -s $@

modulator: setup netlist layout
	signoff sim signoff/hued.toml modulator_dc --corner tt

# -----------------------------------------------------------------------------
# Drawn blocks: one Magic script a block, sharing layout/common.tcl
# -----------------------------------------------------------------------------
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN   := quantizer clockgen dac_logic ota1 integrator1_network tgate
GDS     := $(DRAWN:%=$(BUILD)/gds/hued_%.gds)

# Every drawn leaf but the switch unit, extracted by the configuration that
# signs it off and with its parallel fingers merged into one device each, as
# every whole-modulator bench holds it. Merging the amplifier and network
# halved a whole-modulator run; merging the quantizer, clock generator and
# DAC decoder as well took a model_dc run at tt from 1127 to 868 s.
MERGED  := ota1 integrator1_network quantizer clockgen dac_logic
EXTRACT_ota1                := integrator1
EXTRACT_integrator1_network := integrator1
EXTRACT_quantizer           := quantizer
EXTRACT_clockgen            := clockgen
EXTRACT_dac_logic           := dac_logic

layout: $(GDS) $(MERGED:%=$(BUILD)/merged/hued_%.spice)

# The layouts alone, without the merged netlists, whose extraction stops at
# a layout that does not match its schematic
gds: $(GDS)

$(BUILD)/merged/hued_%.spice: $(BUILD)/gds/hued_%.gds hued/parallel.py | netlist
	signoff extract signoff/$(EXTRACT_$*).toml hued_$*
	$(PYTHON) -m hued.parallel $(BUILD)/extracted/hued_$*.spice $@

$(BUILD)/gds/hued_%.gds: layout/%.tcl layout/common.tcl
	@mkdir -p $(BUILD)/gds && rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null
	@test -s $@

# committed as doc/<block>_layout.png
layout-png: layout
	for block in $(DRAWN); do \
	    $(PYTHON) -m hued.plot_layout $(BUILD)/gds/hued_$$block.gds doc/$${block}_layout.png || exit 1; \
	done

# states and codes of the last tt run, committed as doc/modulator_dc_tt.png
plots:
	$(PYTHON) -m hued.plot_states \
	    $(BUILD)/signoff/hued.sim.modulator_dc/spec/modulator_dc/tt/waveform.txt \
	    doc/modulator_dc_tt.png --title "modulator_dc, tt, +0.25 FS"

# benches with printed figures and no row, which signoff run leaves out
RECORDS := ota_characterize ota1_input_range ota_noise clockgen_timing bias_check dac_logic_check
records: netlist layout
	signoff sim signoff/hued.toml $(RECORDS) --corner tt,ss_cold,ff_hot

# -----------------------------------------------------------------------------
# Crossings of the specified ranges, outside CI
# -----------------------------------------------------------------------------
.PHONY: crossings

CROSSING_BENCHES := quantizer_decision switch_ron integrator1_loop integrator2_loop \
                    ota_characterize ota1_input_range clockgen_timing bias_check dac_logic_check modulator_dc startup
CROSSING_CORNERS := tt ss_cold ff_hot ff_hot_low ss_cold_lowrc_low ss_cold_lowrc_high \
                    ff_hot_highrc_low ff_hot_highrc_high
CROSSING_CORES   ?= 3
CROSSING_FLAGS   ?=
CROSSINGS        := $(BUILD)/crossings
CROSSING_SIM     := signoff sim signoff/crossings/crossings.toml $(CROSSING_BENCHES) $(CROSSING_FLAGS) -j 1

# Date, commit and uncommitted changes of the tree, noted before a record's runs
SOURCE_NOTE = { echo "date $$(date -u +%Y-%m-%dT%H:%M:%SZ)"; echo "commit $$(git rev-parse HEAD)"; \
                git status --porcelain -- xschem spice benches signoff hued layout | sed 's/^/changed /'; }

# One corner a process, one ngspice thread each. signoff sim exits non-zero on
# a missed row, so its status is left to the record, which fails on any fault.
crossings: netlist layout
	@mkdir -p $(CROSSINGS)
	@$(SOURCE_NOTE) > $(CROSSINGS)/source.txt
	printf '%s\n' $(CROSSING_CORNERS) | xargs -P $(CROSSING_CORES) -I@ sh -c \
	    '$(CROSSING_SIM) --corner @ --out $(CROSSINGS)/@ > $(CROSSINGS)/@.log 2>&1 || true'
	$(PYTHON) -m hued.crossings --config signoff/crossings/crossings.toml --runs $(CROSSINGS) \
	    --benches $(CROSSING_BENCHES) --corners $(CROSSING_CORNERS) --output doc/crossings.rst \
	    --command "$(CROSSING_SIM) --corner CORNER --out $(CROSSINGS)/CORNER"

# -----------------------------------------------------------------------------
# Behavioural model, SNDR against input level
# -----------------------------------------------------------------------------
.PHONY: sndr-sweep

MODEL_PARAMS       ?= $(BUILD)/model/params_tt.json
MODEL_LEVELS_PNG   ?= doc/model_sndr_level.png
MODEL_SPECTRUM_PNG ?= doc/model_spectrum.png

# The model bench writes the parameter file of its corner.
$(BUILD)/model/params_%.json: | netlist layout
	signoff sim signoff/hued.toml model --corner $* --out $(BUILD)/signoff/model_$*

sndr-sweep: $(MODEL_PARAMS)
	$(PYTHON) -m hued.plot_model --params $(MODEL_PARAMS) \
	    --levels-png $(MODEL_LEVELS_PNG) --spectrum-png $(MODEL_SPECTRUM_PNG) \
	    --command "make sndr-sweep MODEL_PARAMS=$(MODEL_PARAMS)"

# -----------------------------------------------------------------------------
# Overload and recovery of the transistor modulator, outside CI
# -----------------------------------------------------------------------------
.PHONY: overload

OVERLOAD_BENCHES := overload_dc overload_pulse overload_rails

overload: netlist layout
	signoff sim signoff/overload/overload.toml $(OVERLOAD_BENCHES) --corner tt -j 3 \
	    --out $(BUILD)/overload

# -----------------------------------------------------------------------------
# -6 dBFS sine through the whole modulator, outside CI
# -----------------------------------------------------------------------------
.PHONY: sine

SINE_CORNERS := tt ss_cold ff_hot
SINE         := $(BUILD)/sine
SINE_SIM     := signoff sim signoff/sine/sine.toml modulator_sine -j 1

# The three corners run at once, one ngspice thread each. A run of 1146 cycles
# took 41 to 48 minutes of CPU time, and the bench allows it 240. signoff sim
# exits non-zero on a failed run, so its status is left to the record, which
# fails on any failed run.
sine: netlist layout
	@mkdir -p $(SINE)
	@$(SOURCE_NOTE) > $(SINE)/source.txt
	printf '%s\n' $(SINE_CORNERS) | xargs -P 3 -I@ sh -c \
	    '$(SINE_SIM) --corner @ --out $(SINE)/@ > $(SINE)/@.log 2>&1 || true'
	$(PYTHON) -m hued.sine_record $(SINE) $(SINE_CORNERS) --output doc/sine.rst \
	    --command "$(SINE_SIM) --corner CORNER --out $(SINE)/CORNER"

# -----------------------------------------------------------------------------
# Sinc3 decimator: Icarus benches and the stock OpenROAD flow
# -----------------------------------------------------------------------------
.PHONY: decimator flow

decimator:
	signoff sim signoff/hued.toml decimator --corner tt --out $(BUILD)/signoff/decimator

flow:
	signoff sim signoff/hued.toml decimator_flow --corner tt --out $(BUILD)/signoff/decimator_flow

# -----------------------------------------------------------------------------
# Checks
# -----------------------------------------------------------------------------
check: setup test signoff

test: setup
	$(PYTHON) -m pytest -q tests

# The configurations run at once, so that one's short benches fill the cores
# that the other's last long runs leave idle. Each log is printed whole when
# all have ended, and any failure fails the target.
SIGNOFF := signoff
LOGS    := $(BUILD)/signoff-logs

signoff: netlist layout
	@mkdir -p $(LOGS)
	@status=0; pids=""; \
	for config in $(CONFIGS); do \
	    $(SIGNOFF) run $$config > $(LOGS)/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat $(LOGS)/$$(basename $$config .toml).log; done; \
	exit $$status

# -----------------------------------------------------------------------------
# Datasheet and README results from the last signoff runs
# -----------------------------------------------------------------------------
.PHONY: datasheet

datasheet:
	$(PYTHON) -m hued.datasheet $(BUILD)/signoff/hued $(BUILD)/signoff/quantizer \
	    $(BUILD)/signoff/clockgen $(BUILD)/signoff/dac_logic $(BUILD)/signoff/integrator1 \
	    $(BUILD)/signoff/integrator1_schematic \
	    --template doc/datasheet.rst.in --output doc/datasheet.rst --readme README.md

clean:
	rm -rf $(BUILD)
