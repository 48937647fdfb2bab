VENV := build/venv
PYTHON := $(VENV)/bin/python
SIGNOFF ?= signoff
CORNER ?= typ
export PATH := $(abspath $(VENV))/bin:$(PATH)
export PDK_ROOT ?= /opt/pdk

include rtl/Makefile.inc

.PHONY: all setup tools selftest test pytest signoff sizing gds-rules clean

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

# LAYOUT RULES
# LU.b and the wide-metal spacings on the drawn core, measured by the project's own script beside the
# kit's DRC deck. A missing GDS fails.
CORE_GDS ?= build/gds/ldo_core.gds

gds-rules: $(VENV)/done
	$(PYTHON) -m ldopy.gds_rules $(CORE_GDS) --top ldo_core

# SIZING TABLES
sizing:
	$(PYTHON) sizing/gmid_sweep.py

clean:
	rm -rf build
