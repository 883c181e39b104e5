# kouread read path

PYTHON ?= python3
CORNER ?= tt
WIRE ?= 1
STAMP := build/.setup
RTL_SOURCES := $(wildcard rtl/*.sv)
RTL_SYNTH := rtl/synth.ys rtl/synth_area.abc

.PHONY: all setup lane model logic test pytest signoff channel strobe-sweep strobe-path deskew-sweep capture crossed offset ami ibis params params-check clean

all: test

$(STAMP): requirements.txt
	@echo "setup: installing Python packages"
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@mkdir -p build && touch $@

setup: $(STAMP)

# lane at one corner: its committed parameter set, training on the model, then the transistor deck
lane: $(STAMP)
	@echo "lane: deck benches/lane.sp, run in build/lane/$(CORNER)_wire$(WIRE) beside its stimulus and codes"
	$(PYTHON) -m kouread.bench lane --corner $(CORNER) --wire $(WIRE)

# block simulations of one corner and the model's parameter set
model: $(STAMP)
	$(PYTHON) -m kouread.bench model --corner $(CORNER) --wire $(WIRE)

# the committed parameter sets that the lane and offset benches read, block simulations at the
# lane's seven corners (about 12 CPU minutes each, one thread each; make -j7 params runs them
# side by side), and the check that every set is current
SET_POINTS := tt_wire1 ss_hot_wire1 ss_cold_wire1 ff_hot_wire1 ff_cold_wire1 ss_hot_wire2 ss_cold_wire2
params: $(SET_POINTS:%=params-%)
params-%: $(STAMP)
	$(PYTHON) -m kouread.sets --corner $(word 1,$(subst _wire, ,$*)) --wire $(word 2,$(subst _wire, ,$*))
params-check: $(STAMP)
	$(PYTHON) -m kouread.sets --check

# logic: cocotb cases on the model and the reset test
logic: $(STAMP)
	$(PYTHON) -m kouread.logic.bench

# block sweeps, longer than CI wants
strobe-sweep: $(STAMP)
	$(PYTHON) -m kouread.strobe_sweep --corner $(CORNER) --wire $(WIRE)

deskew-sweep: $(STAMP)
	$(PYTHON) -m kouread.deskew_sweep --corner $(CORNER) --wire $(WIRE)

strobe-path: $(STAMP)
	$(PYTHON) -m kouread.strobe_path --corner $(CORNER) --wire $(WIRE)

capture: $(STAMP)
	$(PYTHON) -m kouread.capture_check --corner $(CORNER) --wire $(WIRE)

channel: $(STAMP)
	$(PYTHON) -m kouread.channel --plot

# time-step convergence of the lane deck at tt and at ss_hot with doubled wire (references at 1 and
# 0.5 ps), and of the chained run and the full strobe and deskew sweeps: about 9.5 CPU hours in all
# with five to eight runs side by side; CONVERGENCE_REUSE=--reuse measures lane runs already in build/convergence on the same inputs and deck
CONVERGENCE_JOBS ?= 5
CONVERGENCE_REUSE ?=
.PHONY: convergence convergence-lane convergence-blocks
convergence: convergence-lane convergence-blocks
convergence-lane: $(STAMP)
	$(PYTHON) -m kouread.convergence lane --corner tt --wire 1 --jobs $(CONVERGENCE_JOBS) $(CONVERGENCE_REUSE) --settings deck,step_0p5,step_1p,step_1p2,step_2p
	$(PYTHON) -m kouread.convergence lane --corner ss_hot --wire 2 --jobs $(CONVERGENCE_JOBS) $(CONVERGENCE_REUSE) --settings deck,step_1p,step_1p2,step_2p
convergence-blocks: $(STAMP)
	$(PYTHON) -m kouread.convergence blocks --corner tt --wire 1 --which chain --jobs $(CONVERGENCE_JOBS) --settings deck,step_0p5,step_1p,step_2p
	$(PYTHON) -m kouread.convergence blocks --corner ss_hot --wire 1 --which sweeps --jobs $(CONVERGENCE_JOBS) --settings deck,step_0p5,step_1p,step_2p

# transistor margin scan: the trained strobe code moved by each printed margin and one step beyond
SCAN_CORNER := $(if $(filter command line environment,$(origin CORNER)),$(CORNER),ss_hot)
.PHONY: margin-scan
margin-scan: $(STAMP)
	$(PYTHON) -m kouread.margin_scan --corner $(SCAN_CORNER) --wire $(WIRE)

# bytes with per-DQ skew and offset trained on the model at the lane's seven points
.PHONY: skew-bytes
skew-bytes: $(STAMP)
	$(PYTHON) -m kouread.skew_bytes

# receiver offsets under mismatch and the residual after VREF training, at one corner
offset: $(STAMP)
	$(PYTHON) -m kouread.offset --corner $(CORNER) --wire $(WIRE)

# IBIS-AMI model of the DQ receiver's CTLE, fitted to the committed sets at tt, ss_hot and ff_cold.
# Every file of a build, the intermediate ones too, stays inside its own AMI_DIR, so builds into two
# folders can run side by side. Never add -march=native: gcc 12 miscompiles under it on some hosts.
AMI_DIR ?= build/ibis
AMI_SETS := $(foreach corner,tt ss_hot ff_cold,kouread/model/sets/$(corner)_wire1.json)
ami: $(AMI_DIR)/kouread_rx_x86_amd64.so
$(AMI_DIR)/kouread_rx.ami $(AMI_DIR)/kouread_rx.cpp &: ami/kouread_rx.py ami/kouread_rx.cpp.em $(AMI_SETS) $(STAMP)
	$(PYTHON) ami/kouread_rx.py $(AMI_DIR)
$(AMI_DIR)/kouread_rx_x86_amd64.so: $(AMI_DIR)/kouread_rx.cpp $(AMI_DIR)/kouread_rx.ami
	g++ -O2 -fPIC -shared -std=c++17 -o $@.partial $<
	mv $@.partial $@

# IBIS file of the DQ input from transistors at tt, ss_hot and ff_cold, with the AMI model beside it,
# read back and judged at CORNER (one of those three)
ibis: $(STAMP)
	$(PYTHON) -m kouread.ibis --corner $(CORNER) --folder build/ibis

# block benches at the crossed corners, once, outside CI
crossed: $(STAMP)
	$(PYTHON) -m kouread.crossed

# logic: cell count on ASAP7, and unknown outputs after reset in Icarus
.PHONY: synth reset-test

synth: $(STAMP) $(RTL_SOURCES) $(RTL_SYNTH)
	$(PYTHON) -m kouread.logic.synth

reset-test: $(STAMP) $(RTL_SOURCES) benches/reset_tb.sv
	$(PYTHON) -m kouread.logic.reset_test

# the logic through the kit's stock OpenROAD flow (flow/config.mk, flow/read_logic.sdc) into
# build/flow, and the figures of the flow rows from its reports; flow-plot draws the routed
# layout of the last run into doc/plots with KLayout
.PHONY: flow flow-plot
flow: $(STAMP)
	$(PYTHON) -m kouread.flow

FLOW_RESULTS := build/flow/results/asap7/kouread/base
flow-plot:
	$(PYTHON_EXE) kouread/layout_plot.py $(FLOW_RESULTS)/6_final.gds $(FLOW_HOME)/platforms/asap7/KLayout/asap7.lyp doc/plots/logic_routed.png --size 640

pytest: $(STAMP)
	$(PYTHON) -m pytest -q tests

signoff: $(STAMP)
	signoff run signoff/kouread.toml

test: pytest signoff

clean:
	rm -rf build
