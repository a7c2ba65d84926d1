PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
YOSYS ?= yosys

export PDK_ROOT

RTL_BUILD := build/rtl
SEQUENCER := $(RTL_BUILD)/amprel_sequencer

.PHONY: all sequencer test wake clean

all: sequencer

sequencer: $(SEQUENCER).v $(SEQUENCER).json $(SEQUENCER).spice

$(SEQUENCER).v $(SEQUENCER).json &: rtl/amprel_sequencer.sv synth/amprel_sequencer.tcl
	mkdir -p $(RTL_BUILD)
	TMPDIR=/tmp $(YOSYS) -q -l $(SEQUENCER).log -c synth/amprel_sequencer.tcl

$(SEQUENCER).spice: $(SEQUENCER).json synth/spice_netlist.py
	$(PYTHON) synth/spice_netlist.py $< $@

# whole circuit at tt, the main job
wake: sequencer
	signoff sim signoff/amprel.toml wake --corner tt --samples 0

# unit tests, then every sign-off configuration; pending items are printed either way
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test: all
	$(PYTHON) -m pytest -q tests
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

clean:
	rm -rf $(RTL_BUILD)
