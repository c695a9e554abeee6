# bigcopier-sizer

DESIGN ?= designs/int1_sky130.toml
SIGNOFF ?= signoff/int1_sky130.toml
BUILD ?= build
VENV ?= .venv
PYTHON ?= $(VENV)/bin/python
BIGCOPIER = PYTHONPATH=src $(PYTHON) -m bigcopier

# Device tables: the tests read them from build/tables
TABLES = build/tables
TABLE_KITS = sky130 ihp-sg13g2
TABLE_SOURCES = $(wildcard src/bigcopier/tables/*.py src/bigcopier/kits/*.py) src/bigcopier/spice.py \
	src/bigcopier/corners.py src/bigcopier/templates/sweep.spice.j2 src/bigcopier/templates/stack_sweep.spice.j2 \
	src/bigcopier/templates/noise.spice.j2

.PHONY: all compile check tables loop size test unit-test signoff clean

# The whole chain for the default design
all: tables loop check compile

# Create the environment on first use
$(VENV)/bin/python: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --requirement requirements.txt
	touch $@

compile: $(PYTHON)
	$(BIGCOPIER) compile $(DESIGN) --build $(BUILD)

tables: $(TABLE_KITS:%=$(TABLES)/%/.complete)

$(TABLES)/%/.complete: $(TABLE_SOURCES) | $(PYTHON)
	$(BIGCOPIER) tables --kit $* --tables $(TABLES)
	touch $@

# Loop study, whose largest INT1 state the sizing tool reads
loop: $(BUILD)/loop/loop_study.toml

$(BUILD)/loop/loop_study.toml: $(wildcard src/bigcopier/loop/*.py) | $(PYTHON)
	$(BIGCOPIER) loop --out $(BUILD)/loop

# Figures of the design file at tt
check: tables
	$(BIGCOPIER) size --check $(DESIGN) --corner tt --tables $(TABLES)

# Sizing of INT1 and DAC1 from the tables and the loop study
size: tables loop
	$(BIGCOPIER) size --build $(BUILD)

unit-test: $(PYTHON) tables loop
	PYTHONPATH=src $(PYTHON) -m pytest -v -s tests

signoff: compile
	@start=$$(date +%s); signoff run $(SIGNOFF); status=$$?; \
	echo "signoff run: $$(( $$(date +%s) - start )) s on $$(nproc) cores"; exit $$status

test: unit-test signoff

clean:
	rm -rf $(BUILD) $(TABLES)
