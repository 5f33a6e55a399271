# ----------------------------------------------------------------------------
# Makefile    build, convert and check cricyc
# ----------------------------------------------------------------------------

PYTHON   ?= python3
PDK_ROOT ?= /opt/pdk
CELLS    := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY  := $(CELLS)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
VIN      ?= 0.3
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))

RTL      := rtl/cyclic_fsm.sv rtl/fsm_top.sv
COMBS    := build/comb_edge.inc build/comb_ramp_1us.inc build/limit_ramp_500ns.inc
SEQUENCES := settle model_residue offset ota_ac hold_loop unity_loop cmfb_loop noise
TIMING   := benches/gate_timing.csv
# Held-step benches whose gate lines are timed sources. settle keeps the
# phase driver on transistors and checks the timing, and the model's residue
# deck keeps it because its figure follows the switches' charge at openings.
TIMED    := offset ota_ac hold_loop unity_loop cmfb_loop

# Held-step plans, one word a step (tools/stepgen.py)
PLAN_settle        := sample*6 hold compare store transfer:+1 restore residue store \
                      sample*2 hold compare store transfer:+1*5 \
                      sample*2 hold compare store transfer:+1 restore*5 \
                      sample*2 hold compare store transfer:+1 restore residue store*5 \
                      sample*2 hold compare store transfer:-1 restore residue store \
                      sample*2 hold compare store transfer:-1*5 \
                      sample*2 hold compare store transfer:-1 restore*5 \
                      sample*2 hold compare store transfer:-1 restore residue store*5 \
                      transfer:0 restore
PLAN_model_residue := sample*6 hold compare store \
                      transfer:0 restore residue store transfer:0 restore residue store \
                      transfer:+1 restore residue store transfer:+1 restore residue store \
                      transfer:+1 restore residue store transfer:0 restore residue store \
                      transfer:-1 restore residue store transfer:-1 restore residue store \
                      transfer:-1 restore residue
PLAN_offset        := sample*6 hold compare store transfer:0 restore residue \
                      store transfer:+1 restore residue
PLAN_ota_ac        := sample*6 hold*2 sample*3 hold*2
PLAN_hold_loop     := sample*8 hold compare store transfer:0 restore residue*6 store*6
PLAN_unity_loop    := sample*14 hold compare store transfer:0 restore*6
PLAN_cmfb_loop     := sample*2 residue*8 restore*8 sample*20 residue*8 restore*8
PLAN_noise         := sample*6 hold compare store transfer:0 restore

.PHONY: all build convert test check crossings plots clean layout

all: build

build: build/fsm_top.so build/fsm_cells.sp $(COMBS) $(SEQUENCES:%=build/seq/seq_%.inc) layout

# FSM for d_cosim; vlnggen names the object after its first .v file
build/fsm_top.so: $(RTL)
	mkdir -p build
	cp rtl/fsm_top.sv build/fsm_top.v
	cd build && rm -rf fsm_top_obj_dir && ngspice vlnggen fsm_top.v ../rtl/cyclic_fsm.sv > vlnggen.log 2>&1 \
	  || { cat vlnggen.log; exit 1; }
	test -f $@

# FSM as kit cells for the power bench
build/fsm_cells.json: rtl/cyclic_fsm.sv
	mkdir -p build
	TMPDIR=/tmp yosys -q -l build/synth.log -p "read_slang rtl/cyclic_fsm.sv; \
	  hierarchy -top cyclic_fsm; synth -top cyclic_fsm -flatten; \
	  dfflibmap -liberty $(LIBERTY); abc -liberty $(LIBERTY); opt_clean -purge; \
	  stat -liberty $(LIBERTY); write_json $@"

build/fsm_cells.sp: build/fsm_cells.json tools/netlist2spice.py
	$(PYTHON) tools/netlist2spice.py $< $(CELLS)/spice/sg13g2_stdcell.spice --top cyclic_fsm -o $@

# Time step limiters of the benches (tools/combgen.py)
build/comb_edge.inc: tools/combgen.py Makefile
	mkdir -p build
	$(PYTHON) tools/combgen.py edge --first 1e-9 --last 14e-9 --step 0.5e-9 -o $@

build/limit_ramp_500ns.inc: tools/combgen.py Makefile
	mkdir -p build
	$(PYTHON) tools/combgen.py tone --end 0.5e-6 --freq 100e6 -o $@

build/comb_ramp_1us.inc: tools/combgen.py Makefile
	mkdir -p build
	$(PYTHON) tools/combgen.py ramp --end 1.5e-6 --step 1e-9 -o $@

build/seq/seq_%.inc: tools/stepgen.py tools/gatetime.py $(TIMING) Makefile
	mkdir -p build/seq
	$(PYTHON) tools/stepgen.py "$(PLAN_$*)" $(if $(filter $*,$(TIMED)),--timing $(TIMING)) \
	  --title seq_$*.inc -o $@

# Drawn core and the schematic that it is compared with. The GDS is always
# drawn again, because a planted fault patches the script in a copy.
CORE_FILES := spice/ota.sp spice/cmfb.sp spice/scnet.sp spice/core.sp

layout: build/schematic/core.sp
	mkdir -p build/gds
	rm -f build/gds/core.gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -b -r layout/core.py \
	  -rd output=build/gds/core.gds > build/gds/core.log 2>&1 || { cat build/gds/core.log; exit 1; }
	test -f build/gds/core.gds || { cat build/gds/core.log; exit 1; }
	tail -1 build/gds/core.log

build/schematic/core.sp: tools/drawn_schematic.py $(CORE_FILES)
	mkdir -p build/schematic
	$(PYTHON) tools/drawn_schematic.py $(CORE_FILES) -o $@

# One conversion of the whole macro at the typical corner
convert: build
	$(PYTHON) tools/convert.py $(VIN)

# Shortest benches at the crossings of the ranges, outside CI
crossings: build
	$(PYTHON) tools/crossings.py

# FSM reset bench in Icarus, and the stock OpenROAD flow of the FSM
.PHONY: reset flow

reset:
	tb/fsm_reset.sh

flow:
	$(PYTHON) flow/flow.py

# Self-checking FSM bench around the ideal model, in Icarus
.PHONY: fsm-check

fsm-check:
	tb/fsm_check.sh

# Phase driver timing for held-step benches, from the settle runs of a
# finished check or `signoff sim signoff/cricyc.toml settle`, outside CI
SETTLE   ?= build/signoff/cricyc.sim.settle/spec/settle
.PHONY: gate-timing
gate-timing:
	$(PYTHON) tools/gatetime.py table $(SETTLE)/tt/gates.txt $(SETTLE)/ss_cold/gates.txt \
	  $(SETTLE)/ff_hot/gates.txt --source "$(SOURCE)" -o $(TIMING)

# Long records, outside CI: the offset bench over 200 mismatch samples, and
# the model's ramp with about 1,024 samples a code at every corner
JOBS     ?= 4
.PHONY: mismatch linearity
mismatch: build
	-signoff sim signoff/cricyc.toml offset --corner tt --samples 200 -j $(JOBS) --out build/mismatch
	$(PYTHON) tools/records.py mismatch build/mismatch -o doc/mismatch.rst \
	  --source "signoff sim signoff/cricyc.toml offset --samples 200, commit $$(git rev-parse --short HEAD), schematic"

linearity: build
	-MODEL_RAMP_SAMPLES=1100000 signoff sim signoff/cricyc.toml model --corner tt,ss_cold,ff_hot \
	  -j $(JOBS) --out build/linearity
	$(PYTHON) tools/records.py linearity build/linearity -o doc/linearity.rst \
	  --source "model with block parameters of the schematic, commit $$(git rev-parse --short HEAD)"

# Datasheet curves from finished runs, outside CI
RUN          ?= build/signoff/cricyc
MODEL_RUN    ?= $(RUN)
MODEL_SOURCE ?= $(SOURCE)
plots:
	$(PYTHON) tools/plots.py $(RUN) --source "$(SOURCE)" \
	  --model-run $(MODEL_RUN) --model-source "$(MODEL_SOURCE)"

test:
	$(PYTHON) -m unittest discover -s tests -p "test_*.py" -v

check: build test
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
