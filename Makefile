# dipslope

CONFIG := signoff/dipslope.toml
JOBS_CONFIG := benches/jobs.toml
SLOPE ?= 1x
BENCHES := column ramp cmp_delay cmp_noise cmp_offset az_loop pd power az_settling runaway_clock runaway_vdd model
CORNERS := ss_cold ff_hot
RTL := rtl/bank.sv rtl/column.sv rtl/cosim.sv
MODEL := model/pixel.sv model/ramp.sv model/comparator.sv model/channel.sv
CORE := build/extracted/comparator.spice

ifeq ($(SLOPE),8x)
TYP_BENCH := column
else ifeq ($(SLOPE),1x)
TYP_BENCH := column_1x
else
$(error SLOPE must be 1x or 8x)
endif

JOBS ?= 2
MC_SAMPLES ?= 200
MODEL_HITS ?= 64
MODEL_JOBS ?= 3
CROSSINGS := benches/crossings.toml
CROSSING_CORNERS ?= slow_cold,slow_hot,fast_cold_high,fast_hot_low,slow_cold_bcs,fast_hot_wcs
CROSSING_BENCHES ?= ramp cmp_delay az_loop pd column

.PHONY: all rtl synth logic flow typ corners steps levels lag supply mc crossings layout model test signoff clean

all: rtl synth

# logic for co-simulation and synthesis
rtl: build/rtl/cosim.vvp

build/rtl/cosim.vvp: $(RTL) rtl/files.f
	mkdir -p build/rtl
	iverilog -g2012 -s cosim -o $@ -f rtl/files.f

synth: build/logic/bank.v

build/logic/bank.v: $(RTL) flow/synth.tcl
	mkdir -p build/logic
	TMPDIR=/tmp yosys -q -c flow/synth.tcl > build/logic/synth.log

# the kit's stock OpenROAD flow on the bank; report in build/flow/flow_report.txt
flow:
	python3 flow/run.py build/flow

# logic testbench in Icarus
logic: build/rtl/tb_logic.vvp
	vvp -n build/rtl/tb_logic.vvp

build/rtl/tb_logic.vvp: $(RTL) $(MODEL) tb/logic_parameters.sv tb/tb_logic.sv
	mkdir -p build/rtl
	iverilog -g2012 -s tb_logic -o $@ tb/logic_parameters.sv $(MODEL) rtl/bank.sv rtl/column.sv tb/tb_logic.sv

# user jobs
typ: rtl $(CORE)
	signoff sim $(JOBS_CONFIG) $(TYP_BENCH) --corner tt

corners: rtl synth $(CORE)
	@for corner in $(CORNERS); do \
	  for bench in $(BENCHES); do \
	    echo "== $$bench at $$corner"; \
	    signoff sim $(CONFIG) $$bench --corner $$corner || exit 1; \
	  done; \
	done

# middle level at 12 levels 7 pA apart, about 0.09 count at 8x and tt, spanning one count
STEPS := 3.5000e-09,3.5070e-09,3.5140e-09,3.5210e-09,3.5280e-09,3.5350e-09,3.5420e-09,3.5490e-09,3.5560e-09,3.5630e-09,3.5700e-09,3.5770e-09

steps: rtl $(CORE)
	signoff sim $(CONFIG) column --corner tt --at iph2=$(STEPS) -j $(JOBS) --out build/steps

# eight levels across the range at 8x, each corner
levels: rtl $(CORE)
	signoff sim $(JOBS_CONFIG) levels --corner tt,ss_cold,ff_hot -j $(JOBS) --out build/levels

# image lag at the three corners, and the column with and without a vdda step
lag: rtl $(CORE)
	signoff sim $(JOBS_CONFIG) image_lag --corner tt,ss_cold,ff_hot -j $(JOBS) --out build/lag

supply: rtl $(CORE)
	signoff sim $(JOBS_CONFIG) vdda_step --corner tt --at vdda_step=0,10m -j $(JOBS) --out build/vdda_step

# a missed row still gets its summary, and the target fails after it
mc: $(CORE)
	@status=0; \
	signoff sim $(CONFIG) cmp_offset --corner tt --samples $(MC_SAMPLES) -j $(JOBS) --out build/mc || status=1; \
	python3 doc/mc_summary.py build/mc --samples $(MC_SAMPLES) || status=1; \
	exit $$status

# each block's shortest bench at the crossings of the corners
crossings: rtl $(CORE)
	@status=0; for bench in $(CROSSING_BENCHES); do \
	  echo "== $$bench at $(CROSSING_CORNERS)"; \
	  signoff sim $(CROSSINGS) $$bench --corner $(CROSSING_CORNERS) -j $(JOBS) --out build/crossings/$$bench || status=1; \
	done; exit $$status

# drawn comparator core, its own rule check, DRC, LVS and extraction
layout:
	mkdir -p build/layout
	PYTHONPYCACHEPREFIX=/tmp python3 layout/comparator.py
	python3 layout/rules.py build/layout/comparator.gds
	signoff run signoff/comparator.toml --only drc,lvs,pex
	signoff extract signoff/comparator.toml comparator
	python3 layout/pairs.py build/extracted/comparator.spice

# Every configuration simulates the extracted core, so a simulating target
# draws it first when it is missing or older than the circuit or the script.
$(CORE): ip/comparator.spice layout/comparator.py
	$(MAKE) layout

doc/comparator_layout.png: build/layout/comparator.gds layout/snapshot.py
	klayout -zz -r layout/snapshot.py

# model at each corner with a long histogram and the column on transistors beside it, then its plots
model: rtl $(CORE)
	@status=0; \
	signoff sim $(CONFIG) model --corner tt,ss_cold,ff_hot --at hits=$(MODEL_HITS) --at compare=1 -j $(MODEL_JOBS) --out build/model || status=1; \
	python3 doc/model_summary.py build/model || status=1; \
	exit $$status

# measurement tests
test: all logic
	python3 -m pytest -q tests

signoff: all $(CORE)
	signoff run $(CONFIG)

clean:
	rm -rf build
