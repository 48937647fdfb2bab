VENV := build/venv
PYTHON := $(VENV)/bin/python
SIGNOFF ?= signoff
CORNER ?= typ
export PATH := $(abspath $(VENV))/bin:$(PATH)
export PDK_ROOT ?= /opt/pdk

include rtl/Makefile.inc

.PHONY: all setup tools selftest test pytest signoff layout layout-picture gds-rules crossings selftest-mismatch stress sizing clean

all: rtl

# FRESH MACHINE
# ngspice, Icarus Verilog, signoff and the IHP kit come with the machine image and are only checked.
setup: tools $(VENV)/done

tools:
	DEBIAN_FRONTEND=noninteractive apt-get update -qq
	DEBIAN_FRONTEND=noninteractive apt-get install -y -qq make python3-venv >/dev/null
	@for tool in ngspice iverilog vvp $(SIGNOFF); do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; done
	@test -d $(PDK_ROOT)/ihp-sg13g2 || { echo "missing kit: $(PDK_ROOT)/ihp-sg13g2" >&2; exit 1; }

$(VENV)/done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

# MAIN JOB
# The whole self-test at one corner, every analog block as transistors and the sequencer in the loop.
selftest: $(VENV)/done rtl layout
	$(SIGNOFF) sim signoff/ldo.toml selftest --corner $(CORNER) --samples 0

# TESTS
test: pytest signoff

pytest: $(VENV)/done
	$(PYTHON) -m pytest tests -q

# The core's configuration runs beside the regulator's, whose self-test runs leave cores idle at
# the end; its log is printed after the regulator's, and either verdict's exit code fails the target.
signoff: $(VENV)/done rtl layout
	@mkdir -p build
	$(SIGNOFF) run signoff/ldo_core.toml > build/ldo_core_signoff.log 2>&1 & core=$$!; \
	$(SIGNOFF) run signoff/ldo.toml; ldo=$$?; \
	wait $$core; corerc=$$?; \
	echo; echo "signoff/ldo_core.toml (run beside it, exit $$corerc):"; cat build/ldo_core_signoff.log; \
	test $$ldo -eq 0 && test $$corerc -eq 0

# LAYOUT
# The drawn core. The kit's PCells run under KLayout's Python, PYTHON_EXE. LU.b and the wide-metal
# spaces are measured by our own script as well as by the kit's deck.
CORE_GDS ?= build/gds/ldo_core.gds

layout: build/gds/ldo_core.gds

build/gds/ldo_core.gds: layout/ldo_core.py cells/ldo_core.spice cells/ldo_bias.spice cells/ldo_ea.spice \
                        cells/ldo_gain.spice cells/ldo_discharge.spice | $(VENV)/done
	$(PYTHON) layout/ldo_core.py
	$(PYTHON) -m ldopy.gds_rules $@ --top ldo_core

# CROSSINGS
# Outside CI: the short benches once at each crossing corner of signoff/crossings.toml, two at a time.
CROSSING_CORNERS := slow_cold_3v6 fast_hot_1v65 slow_cold_bcs fast_hot_wcs
CROSSING_BENCHES := dc discharge_op loop step startup dropout bist_load window

crossings: $(VENV)/done rtl
	mkdir -p build/crossings
	for corner in $(CROSSING_CORNERS); do for bench in $(CROSSING_BENCHES); do \
	  echo "$$bench $$corner"; done; done | \
	  xargs -P 2 -n 2 sh -c 'OMP_NUM_THREADS=1 $(SIGNOFF) sim signoff/crossings.toml $$0 --corner $$1 --samples 0 \
	    > build/crossings/$$0_$$1.txt 2>&1; echo "$$0 $$1 exit $$?"'
	grep -h "^row " build/crossings/*.txt | sort > build/crossings/rows.txt
	cat build/crossings/rows.txt

# SORT YIELD
# Outside CI: the self-test on SAMPLES mismatch samples at slow_cold and fast_cold, about ten
# minutes of one core a sample.
SAMPLES ?= 30

selftest-mismatch: $(VENV)/done rtl
	OMP_NUM_THREADS=1 $(SIGNOFF) sim signoff/selftest_mismatch.toml selftest --corner slow_cold,fast_cold \
	  --samples $(SAMPLES) -j 2 --out build/selftest_mismatch

# The committed picture doc/figures/ldo_core_layout.png is written by this target.
layout-picture: build/gds/ldo_core.gds
	$(PYTHON) -m ldopy.layout_plot $< ldo_core doc/figures/ldo_core_layout.png

# LAYOUT RULES
# LU.b and the wide-metal spacings on a GDS, measured by the project's own script beside the kit's
# DRC deck. A missing GDS fails.
gds-rules: $(VENV)/done
	$(PYTHON) -m ldopy.gds_rules $(CORE_GDS) --top ldo_core

# STRESS REPORT
# Outside CI. Both corners of a bench run side by side in one signoff call, and the stress
# reruns are two at a time. The self-test at fast_cold stops early, so the target fails after
# every report has been printed.
STRESS_BENCHES := startup selftest
STRESS_CORNERS := fast_cold fast_hot
STRESS_RUNS := $(foreach bench,$(STRESS_BENCHES),$(foreach corner,$(STRESS_CORNERS),stress-$(bench)-$(corner)))
.PHONY: $(STRESS_RUNS)

stress: $(VENV)/done rtl
	-$(SIGNOFF) sim signoff/ldo.toml startup --corner fast_cold,fast_hot --samples 0 -j 2
	-$(SIGNOFF) sim signoff/ldo.toml selftest --corner fast_cold,fast_hot --samples 0 -j 2
	$(MAKE) -k -j 2 $(STRESS_RUNS)

$(STRESS_RUNS): stress-%:
	$(PYTHON) -m ldopy.stress build/signoff/ldo.sim.$(word 1,$(subst -, ,$*))/spec/$(subst -,/,$*)

# SIZING TABLES
sizing:
	$(PYTHON) sizing/gmid_sweep.py

clean:
	rm -rf build
