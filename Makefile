PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
YOSYS ?= yosys

export PDK_ROOT

FLOW_BUILD := build/flow
ROUTED := $(FLOW_BUILD)/amprel_sequencer

.PHONY: all flow layout model model-sweep test wake crossed clean

all: flow layout model

# placed and routed sequencer, with the tap and fill cells of its layout
CELL_BLACKBOXES := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog/sky130_fd_sc_hd__blackbox.v
SEQUENCER_PORTS := CLK RST_N EN_RANGE WAKE_LOAD $(foreach bit,0 1 2 3 4 5 6 7,WAKE_CYCLES$(bit)) MASK LDO_EN STOP_EN READY

flow: $(ROUTED).spice

$(ROUTED).v: rtl/amprel_sequencer.sv flow/config.mk flow/constraint.sdc flow/flow.sh
	mkdir -p $(FLOW_BUILD)
	flow/flow.sh $(FLOW_BUILD) > $(FLOW_BUILD)/figures.txt
	cat $(FLOW_BUILD)/figures.txt

$(ROUTED).json: $(ROUTED).v
	TMPDIR=/tmp $(YOSYS) -q -p "read_verilog -lib $(CELL_BLACKBOXES); read_verilog $<; \
	  hierarchy -check -top amprel_sequencer; select amprel_sequencer; write_json -selected $@"

$(ROUTED).spice: $(ROUTED).json synth/spice_netlist.py
	$(PYTHON) synth/spice_netlist.py --ports "$(SEQUENCER_PORTS)" $< $@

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

# verilog-a model of the receive chain
OPENVAF ?= openvaf
MODEL := build/model/amprel.osdi

model: $(MODEL)

$(MODEL): model/amprel.va
	mkdir -p build/model
	$(OPENVAF) model/amprel.va -o $@

# model stop delay against return amplitude at every corner, never run by CI
MODEL_RUNS := build/model/runs

model-sweep: model layout
	signoff sim signoff/amprel.toml model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 2 --out $(MODEL_RUNS)
	mkdir -p doc/data
	$(PYTHON) -m bench.model_sweep parameters $(MODEL_RUNS) doc/data/model_parameters.csv
	$(PYTHON) -m bench.model_sweep sweep doc/data/model_parameters.csv $(MODEL_RUNS) doc/data/model_sweep.csv

# stop delay and width of the extracted core against return amplitude at every corner,
# and the datasheet's walk tables from them, never run by CI
SWEEP_JOBS ?= 2
WALK_AMPLITUDES := 3u,4u,5u,7u,10u,15u,20u,30u,50u,70u,100u,150u,200u,300u,500u,700u,1m,1.5m,2m,3m,5m
WALK_RUNS := build/walk/runs

.PHONY: walk-sweep

walk-sweep: layout
	signoff sim corners/walk.toml walk --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j $(SWEEP_JOBS) \
	  --at amplitude=$(WALK_AMPLITUDES) --out $(WALK_RUNS)
	mkdir -p doc/data
	$(PYTHON) -m bench.walk_sweep collect $(WALK_RUNS) $(WALK_AMPLITUDES) doc/data/walk_sweep.csv
	$(PYTHON) -m bench.walk_sweep tables doc/data/walk_sweep.csv doc/datasheet.md

# stop edges and widths of returns near the threshold over mismatch samples at every corner,
# never run by CI
NEAR_AMPLITUDES := 2.5u,3u,3.5u,4u
NEAR_SAMPLES := 10
NEAR_RUNS := build/walk/near

.PHONY: near-threshold

near-threshold: layout
	signoff sim corners/walk.toml walk --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples $(NEAR_SAMPLES) -j $(SWEEP_JOBS) \
	  --at amplitude=$(NEAR_AMPLITUDES) --out $(NEAR_RUNS)
	mkdir -p doc/data
	$(PYTHON) -m bench.walk_sweep samples $(NEAR_RUNS) $(NEAR_AMPLITUDES) $(NEAR_SAMPLES) doc/data/near_threshold.csv

# minimum STOP width of amprel_stop alone at every corner, never run by CI
FLOOR_RUNS := build/floor

.PHONY: stop-floor

stop-floor:
	signoff sim corners/floor.toml floor --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j $(SWEEP_JOBS) --out $(FLOOR_RUNS)
	mkdir -p doc/data
	$(PYTHON) -m bench.stop_floor $(FLOOR_RUNS) doc/data/stop_floor.csv

# sequencer logic in Icarus: the reset test, and the testbench around the chain model
# UNIT_DELAY reaches only the kit's flip-flop primitives, which the RTL does not instantiate.
KIT_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
RESET_DIR ?= build/reset

.PHONY: reset sequencer-bench

reset:
	mkdir -p $(RESET_DIR)
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#0.3 -s amprel_sequencer_reset_tb -o $(RESET_DIR)/reset.vvp \
	  rtl/tb/amprel_sequencer_reset_tb.sv rtl/amprel_sequencer.sv $(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v
	vvp -n $(RESET_DIR)/reset.vvp

sequencer-bench:
	$(PYTHON) bench/sequencer.py

# metastability of the STOP mask latch on the extracted core, never run by CI
METASTABILITY_CORNERS ?= tt,ss_cold,ff_hot
METASTABILITY_OUT ?= build/metastability

.PHONY: metastability

metastability: layout
	$(PYTHON) bench/metastability.py --corners $(METASTABILITY_CORNERS) --out $(METASTABILITY_OUT) \
	  --csv doc/data/metastability.csv

# datasheet plots from a make test run and the recorded sweeps, never run by CI
PLOTS_RUN ?= build/signoff/amprel/spec

.PHONY: plots

plots:
	$(PYTHON) doc/plots/ac_curves.py $(PLOTS_RUN)/ac doc/datasheet_ac.png
	$(PYTHON) doc/plots/wake_sequence.py $(PLOTS_RUN)/wake/tt/wake.txt doc/datasheet_wake.png
	$(PYTHON) doc/plots/stop_delay.py doc/data/model_sweep.csv doc/datasheet_stop_delay.png
	$(PYTHON) doc/plots/walk.py doc/data/walk_sweep.csv doc/datasheet_walk.png

# whole circuit at tt, the main job, on the routed sequencer and the extracted core
wake: flow layout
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
	rm -rf $(FLOW_BUILD) build/layout

# noise estimates from .noise and trains of returns with the input noise injected, never run by CI
NOISE_CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot
NOISE_SAMPLES ?= 20
NOISE_RUNS := build/noise

.PHONY: noise-estimates noise-trains

# A missed row still leaves the figures of every run, so make goes on, and the estimate script
# fails on any run that printed none.
noise-estimates: layout
	-signoff sim signoff/amprel.toml ac --corner $(NOISE_CORNERS) --samples 0 -j 2 --out $(NOISE_RUNS)/ac
	-signoff sim signoff/amprel.toml pulse --corner $(NOISE_CORNERS) --samples $(NOISE_SAMPLES) -j 2 --out $(NOISE_RUNS)/pulse
	mkdir -p doc/data
	$(PYTHON) -m bench.noise_estimates $(NOISE_RUNS)/ac $(NOISE_RUNS)/pulse $(NOISE_SAMPLES) doc/data/noise_estimates.csv doc/datasheet.md

noise-trains: layout
	signoff sim corners/noise.toml noise_trains --corner tt --samples 0 -j 2 --at amplitude=0,2.3u,2.5u,2.7u,3u \
	  --out $(NOISE_RUNS)/trains/tt
	signoff sim corners/noise.toml noise_trains --corner ff_hot --samples 0 -j 2 --at amplitude=0,2.5u,2.7u,2.9u,3.1u \
	  --out $(NOISE_RUNS)/trains/ff_hot
	mkdir -p doc/data
	$(PYTHON) -m bench.noise_trains collect $(NOISE_RUNS)/trains/tt $(NOISE_RUNS)/trains/ff_hot \
	  doc/data/noise_trains.csv doc/datasheet.md
