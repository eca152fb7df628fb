# ------------------------------------------------------------------------------
# Makefile     build, tables, tests and sign-off of siachargeshare
# ------------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/siachargeshare.toml
COSIM   := build/cosim/sar_cosim.so
RTL     := rtl/sar_cosim.v rtl/sar_control.sv

.PHONY: all build tables test signoff sim cm-recovery cosim-smoke clean

all: build

# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------

build: $(COSIM)

# vlnggen exits 0 when it fails, so the library is removed first and
# looked for afterwards
$(COSIM): $(RTL)
	mkdir -p build/cosim
	cd build/cosim && rm -f sar_cosim.so inputs.h && \
	    ngspice vlnggen $(addprefix ../../,$(RTL)) > vlnggen.log 2>&1 ; \
	    test -f sar_cosim.so || { cat vlnggen.log ; exit 1 ; }

# ------------------------------------------------------------------------------
# Sizing tables
# ------------------------------------------------------------------------------

tables:
	$(PYTHON) tools/tables.py --output tables --work build/tables

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test:
	$(PYTHON) -m pytest -q tests

signoff: build
	$(SIGNOFF) run $(CONFIG)

# one bench at one corner while working: make sim BENCH=dc8 CORNER=slow
BENCH  ?= sine
CORNER ?= typical
sim: build
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# ------------------------------------------------------------------------------
# Longer runs
# ------------------------------------------------------------------------------

# a conversion at 0.30 V common mode, then two at 0.60 V
cm-recovery: build
	$(SIGNOFF) sim $(CONFIG) cm_recovery --corner $(CORNER) --out build/signoff/cm-recovery

# the control logic alone through d_cosim, no kit needed
cosim-smoke: build
	cd build/cosim && ngspice -b ../../benches/cosim_smoke.sp

clean:
	rm -rf build
