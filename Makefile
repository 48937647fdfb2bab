VENV := build/venv
PYTHON := $(VENV)/bin/python
SIGNOFF ?= signoff
CORNER ?= typ
export PATH := $(abspath $(VENV))/bin:$(PATH)
export PDK_ROOT ?= /opt/pdk

include rtl/Makefile.inc

.PHONY: all setup tools selftest test pytest signoff sizing stress clean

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
selftest: $(VENV)/done rtl
	$(SIGNOFF) sim signoff/ldo.toml selftest --corner $(CORNER) --samples 0

# TESTS
test: pytest signoff

pytest: $(VENV)/done
	$(PYTHON) -m pytest tests -q

signoff: $(VENV)/done rtl
	$(SIGNOFF) run signoff/ldo.toml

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
