# ------------------------------------------------------------------------------
# Makefile     build, tables, tests and sign-off of siachargeshare
# ------------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/siachargeshare.toml
COSIM   := build/cosim/sar_cosim.so
RTL     := rtl/sar_cosim.v rtl/sar_control.sv rtl/clock_gate.sv

.PHONY: all setup build layout tables test signoff sim cm-recovery overrange array-carry cosim-smoke clean

all: build

# ------------------------------------------------------------------------------
# Python packages
# ------------------------------------------------------------------------------

# pinned in requirements.txt, installed once for each change of that file
SETUP := build/setup.stamp

setup: $(SETUP)

$(SETUP): requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install -q --no-cache-dir --disable-pip-version-check -r requirements.txt
	touch $@

# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------

build: $(SETUP) $(COSIM) layout

# vlnggen exits 0 when it fails, so the library is removed first and
# looked for afterwards. The netlists list d_cosim's outputs in the order
# of the generated outputs.h, which is checked here.
COSIM_OUTPUTS := VL_DATA(8,pre,7,0) VL_DATA(,dout,27,0)

$(COSIM): $(RTL)
	mkdir -p build/cosim
	cd build/cosim && rm -f sar_cosim.so inputs.h && \
	    ngspice vlnggen $(addprefix ../../,$(RTL)) > vlnggen.log 2>&1 ; \
	    test -f sar_cosim.so || { cat vlnggen.log ; exit 1 ; }
	test "$$(grep VL_DATA build/cosim/sar_cosim_obj_dir/outputs.h | tr '\n' ' ')" = "$(COSIM_OUTPUTS) " \
	    || { echo "d_cosim output order changed:" ; cat build/cosim/sar_cosim_obj_dir/outputs.h ; \
	         rm -f $@ ; exit 1 ; }

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

GDS := build/gds/cdac.gds
PEX := build/pex/cdac.spice

layout: $(GDS) $(PEX)

$(GDS): layout/cdac.py $(SETUP)
	$(PYTHON) layout/cdac.py --output $@

# Magic's netlist holds one device a finger; the signed-off one merges them
$(PEX): $(GDS) layout/merge.py cells/cdac.spice
	$(SIGNOFF) extract -D pex= --to build/magic --out build/signoff/cdac-extract signoff/cdac.toml cdac
	$(PYTHON) layout/merge.py build/magic/cdac.spice $@

# ------------------------------------------------------------------------------
# Sizing tables
# ------------------------------------------------------------------------------

tables:
	$(PYTHON) tools/tables.py --output tables --work build/tables

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: $(SETUP)
	$(PYTHON) -m pytest -q tests

# Every configuration, side by side, each into its own log. The drawn array's
# checks hold one job. The converter takes one job more than the machine has
# cores, nine at most, because signoff shares its jobs equally among its three
# planted faults and the model fault runs three mismatch samples.
CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORES      := $(shell nproc)
JOBS       := $(shell n=$(CORES); echo $$(( n < 8 ? n + 1 : 9 )))

signoff: build
	@echo "sign-off on $(CORES) cores: converter -j $(JOBS), other configurations -j 1"
	@status=0; pids=""; \
	for config in $(CONFIGS); do \
	    jobs=1; [ "$$config" = "$(CONFIG)" ] && jobs=$(JOBS); \
	    $(SIGNOFF) run -j $$jobs $$config > build/signoff-$$(basename $$config .toml).log 2>&1 & \
	    pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; cat build/signoff-$$(basename $$config .toml).log; \
	done; \
	exit $$status

# one bench at one corner while working: make sim BENCH=dc8 CORNER=slow
BENCH  ?= sine
CORNER ?= typical
sim: build
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# ------------------------------------------------------------------------------
# Control logic
# ------------------------------------------------------------------------------

.PHONY: logic logic-vcd

# logic bench (Verilator) and reset test (Icarus), in build/logic
logic:
	tests/logic/run

# activity of sar_control for the flow's power report, under scope logic_tb.dut
VCD ?= build/logic/sar_control.vcd
logic-vcd:
	tests/logic/run --vcd $(VCD)

# ------------------------------------------------------------------------------
# Longer runs
# ------------------------------------------------------------------------------

# a conversion at 0.30 V common mode, then two at 0.60 V
cm-recovery: build
	$(SIGNOFF) sim $(CONFIG) cm_recovery --corner $(CORNER) --out build/signoff/cm-recovery

# 110 % of full scale in each sign, at one corner
overrange: build
	$(SIGNOFF) sim $(CONFIG) overrange --corner $(CORNER) --out build/signoff/overrange-$(CORNER)

# the array bench with the bit weights and major carries, at one corner
array-carry: build
	$(SIGNOFF) sim signoff/cdac.toml array --corner $(CORNER) --at carries=1 \
	    --out build/signoff/array-carry-$(CORNER)

# the control logic alone through d_cosim, no kit needed
cosim-smoke: build
	cd build/cosim && ngspice -b ../../benches/cosim_smoke.sp

clean:
	rm -rf build

# ------------------------------------------------------------------------------
# Control logic through the OpenROAD flow
# ------------------------------------------------------------------------------

FLOW_VCD   ?= build/flow/sar_control.vcd
FLOW_SCOPE ?= logic_tb/dut

.PHONY: flow flow-power

# routed slack at slow and fast, and violations after detailed routing
flow:
	$(PYTHON) flow/flow.py --work build/flow

# power at typical with the activity of the logic bench
flow-power:
	$(MAKE) logic-vcd VCD=$(FLOW_VCD)
	$(PYTHON) flow/flow.py --work build/flow --power $(FLOW_VCD) --scope $(FLOW_SCOPE)
