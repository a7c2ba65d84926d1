PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
YOSYS ?= yosys

export PDK_ROOT

RTL_BUILD := build/rtl
SEQUENCER := $(RTL_BUILD)/amprel_sequencer

.PHONY: all sequencer layout test wake crossed clean

all: sequencer layout

sequencer: $(SEQUENCER).v $(SEQUENCER).json $(SEQUENCER).spice

$(SEQUENCER).v $(SEQUENCER).json &: rtl/amprel_sequencer.sv synth/amprel_sequencer.tcl
	mkdir -p $(RTL_BUILD)
	TMPDIR=/tmp $(YOSYS) -q -l $(SEQUENCER).log -c synth/amprel_sequencer.tcl

$(SEQUENCER).spice: $(SEQUENCER).json synth/spice_netlist.py
	$(PYTHON) synth/spice_netlist.py $< $@

# core layout, drawn by its script from the kit's generators
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CORE := build/layout/amprel_afe.gds

layout: $(CORE)

$(CORE): layout/amprel_afe.tcl layout/amprel_afe_front.tcl layout/amprel_afe_back.tcl cells/amprel_gain.spice
	mkdir -p build/layout
	rm -f $@
	$(MAGIC) layout/amprel_afe.tcl < /dev/null > build/layout/amprel_afe.log 2>&1
	test -s $@ || { tail -20 build/layout/amprel_afe.log; exit 1; }
	grep "^amprel_afe:" build/layout/amprel_afe.log

doc/amprel_afe_layout.png: $(CORE) layout/snapshot.py
	klayout -zz -r layout/snapshot.py -rd gds=$(CORE) -rd png=$@

# whole circuit at tt, the main job
wake: sequencer
	signoff sim signoff/amprel.toml wake --corner tt --samples 0

# unit tests, then every sign-off configuration; pending items are printed either way
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test: all
	$(PYTHON) -m pytest -q tests
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

# crossed corners, never run by CI
CROSSED := ss_cold_rhigh,ss_hot_rhigh,ff_cold_rlow,ff_hot_rlow,ff_hot_vlow,ss_cold_vhigh,sf_cold,fs_hot
CROSSED_BENCHES := ac loops pulse mask

crossed: all
	mkdir -p build/crossed
	status=0; for bench in $(CROSSED_BENCHES); do \
	  signoff sim corners/crossed.toml $$bench --corner $(CROSSED) --samples 0 -j 3 --out build/crossed/$$bench \
	    > build/crossed/$$bench.log 2>&1 || status=1; cat build/crossed/$$bench.log; done; exit $$status

clean:
	rm -rf $(RTL_BUILD) build/layout
