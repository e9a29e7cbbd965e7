PYTHON_BASE ?= python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

CELLS := ckbuf_dcc duty_filter strongarm trim_decode div2 latch_mux2 cmos2cml cml_latch cml_mux2 predriver driver bias
NETLISTS := $(CELLS:%=build/cells/%.sp)
CORNER ?= tt

.PHONY: all venv netlists channel lane dcc-closed-loop model-table training-sweep reset-release d8-window datasheet unit signoff test \
	clean rtl-check logic model-build logic-build dcc-build margins flow flow-image

all: netlists channel model-build logic-build dcc-build

$(VENV)/stamp: requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir -q -r requirements.txt
	touch $@

venv: $(VENV)/stamp

build/cells/%.sp: xschem/cells/%.sch tx16/netlist.py xschem/symbols/nmos_lvt.sym xschem/symbols/pmos_lvt.sym | venv
	$(PYTHON) -m tx16.netlist $* --out build/cells

netlists: $(NETLISTS)

build/channel.sp: tx16/channel.py | venv
	$(PYTHON) -m tx16.channel --spice build/channel.sp --touchstone build/channel.s4p

channel: build/channel.sp

# whole transistor lane at one corner, both clock duty errors
lane: all
	signoff sim signoff/tx16.toml lane --corner $(CORNER)

# the logic bench's model table, tests/cases/model_tt.params, from the transistor blocks at tt
model-table: all
	signoff sim signoff/tx16.toml model_table --corner tt --out build/signoff/model_table

# closed-loop transistor DCC search of one seed at ss and -8 %, the logic in the loop, against the dcc bench
dcc-closed-loop: all
	signoff sim signoff/tx16.toml dcc_closed_loop --corner ss

# the lane's block runs and training on the model at every input from -8 to +8 % in 1 % steps
training-sweep: all
	signoff sim signoff/tx16.toml training --corner ss,tt,ff --out build/signoff/training

# the tree with d8 launched early and late at ss and ff, both wire settings: where d8 changed after
# ck2 and the errors of each run, the margin behind d8's window
d8-window: all
	-signoff sim signoff/tx16.toml tree --corner ss,ff --at launch_ps=90,110,400,430 --out build/signoff/d8_window
	$(PYTHON) -m tx16.sweeps d8-window build/signoff/d8_window/spec/tree

# rst_n released across one ck8 period on the clock path and the tree at ss and ff: chain shift, divided clock phases and bit order
reset-release: all
	signoff sim signoff/tx16.toml reset_release --corner ss,ff --out build/signoff/reset_release

# every plot and generated table of the datasheet from one sign-off run (RUN, by default the last
# full run); the eye is that of the lane run with the least far-end eye height
RUN ?= build/signoff/tx16

datasheet: all model-build margins
	$(PYTHON) -m tx16.channel --plot plots/channel_loss.png
	$(PYTHON) -m tx16.linkbudget --bathtub plots/bathtub.png
	$(PYTHON) -m tx16.plots eye --worst-of $(RUN) --out plots/eye_worst.png
	$(MODEL_DIR)/Vmodel_tb +params=tests/cases/model_tt.params +input_duty_pct=-8 +train_only \
	  +trace=$(MODEL_DIR)/training_tt.trace
	$(PYTHON) -m tx16.plots training --trace $(MODEL_DIR)/training_tt.trace --out plots/training_tt.png
	$(MAKE) flow-image FLOW_RUN=$(RUN)

margins: | venv
	$(PYTHON) -m tx16.margins --run $(RUN) --pending signoff/pending --rst doc/margins_table.rst \
	  --png plots/margin_scan.png --rows-rst doc/results_table.rst

# real-number model around the logic, one binary for the model bench and one for the logic bench,
# and the logic alone for the dcc bench
MODEL_DIR ?= build/model
LOGIC_DIR ?= build/logic
DCC_DIR ?= build/dcc
RTL := $(wildcard rtl/*.sv)
MODEL_SOURCES := model/tx16_params.sv $(filter-out model/tx16_params.sv,$(wildcard model/*.sv))

# a build left by an interrupted run can hold stale precompiled headers, so each starts clean
# the generated C++ compiles four files at a time: 17 s against 44 s for the model binary
define verilate
	rm -rf $(dir $@)
	mkdir -p $(dir $@)
	verilator --binary --timing --assert -Wno-fatal -j 4 -CFLAGS -O1 --top-module $(1) \
	  -Mdir $(dir $@) -o $(notdir $@) $(2) bench/$(1).sv
endef

model-build: $(MODEL_DIR)/Vmodel_tb
logic-build: $(LOGIC_DIR)/Vlogic_tb
dcc-build: $(DCC_DIR)/Vdcc_tb

$(MODEL_DIR)/Vmodel_tb: $(MODEL_SOURCES) $(RTL) bench/model_tb.sv
	$(call verilate,model_tb,$(MODEL_SOURCES) $(RTL))

$(LOGIC_DIR)/Vlogic_tb: $(MODEL_SOURCES) $(RTL) bench/logic_tb.sv
	$(call verilate,logic_tb,$(MODEL_SOURCES) $(RTL))

$(DCC_DIR)/Vdcc_tb: $(RTL) bench/dcc_tb.sv
	$(call verilate,dcc_tb,$(RTL))

unit: all
	$(PYTHON) -m pytest -q tests

LATCH_CHECK := select -assert-count 8 t:$$_DLATCH* t:$$_SR_*; select -assert-count 8 w:serializer.late %ci:+[Q] t:$$_DLATCH* %i

# lint, then synthesis: no combinational loop and no latch but the eight ck1 latch muxes
rtl-check:
	verilator --lint-only -Wall --top-module tx16_logic $(RTL)
	verilator --lint-only -Wall --top-module tx16_prbs_check rtl/tx16_prbs.sv
	mkdir -p build/rtl
	yosys -q -p 'read_slang $(RTL) --top tx16_logic; synth -top tx16_logic; check -assert; $(LATCH_CHECK); tee -q -o build/rtl/synth_stat.txt stat'

# self-checking logic bench around the model, and the reset test
logic: | venv
	$(PYTHON) bench/logic.py

# the logic through the OpenROAD flow on asap7, routed, then timed at slow and fast
flow: all
	signoff sim signoff/tx16.toml flow --out build/signoff/flow

# picture of the routed logic from the GDS of a flow run (make flow, or the flow bench of a sign-off
# run), drawn by the KLayout module
FLOW_RUN ?= build/signoff/flow
FLOW_GDS = $(FLOW_RUN)/spec/flow/tt/results/asap7/tx16_logic/base/6_final.gds
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

flow-image:
	$(KLAYOUT_PYTHON) -m tx16.layout_image $(FLOW_GDS) --out plots/routed_logic.png

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: all
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

# the build in parallel, then the unit tests and the logic's lint and synthesis beside the sign-off run
test:
	$(MAKE) -j4 all
	$(MAKE) -O -j3 unit rtl-check signoff

clean:
	rm -rf build/cells build/channel.sp build/channel.s4p build/signoff

# each block's shortest bench at the crossings of the specification's ranges, outside CI
CROSSED_BENCHES := bias_loops ffe finalstage tree ckbuf_step clockpath dcc
CROSSED := ss_cold:--corner=ss:--at=temp=0 \
           ff_hot_low:--corner=ff:--at=temp=100:--at=vdd=0.665 \
           ss_rc_low:--corner=ss:--at=rscale=0.85:--at=cscale=0.85 \
           ff_rc_high:--corner=ff:--at=rscale=1.15:--at=cscale=1.15

.PHONY: crossed
crossed: all
	@missed=""; for bench in $(CROSSED_BENCHES); do for setting in $(CROSSED); do \
	  name=$${setting%%:*}; args=$$(echo $${setting#*:} | tr ':' ' '); \
	  echo "== $$bench $$name"; \
	  signoff sim signoff/tx16.toml $$bench $$args --out build/signoff/crossed/$$bench.$$name \
	    || missed="$$missed $$bench.$$name"; \
	done; done; \
	if [ -n "$$missed" ]; then echo "crossed: missed or failed:$$missed"; exit 1; fi
