# bigcopier-sizer

DESIGN ?= designs/int1_sky130.toml
SIGNOFF ?= signoff/int1_sky130.toml
BUILD ?= build
VENV ?= .venv
PYTHON ?= $(VENV)/bin/python
BIGCOPIER = PYTHONPATH=src $(PYTHON) -m bigcopier

.PHONY: all compile test unit-test signoff clean

all: compile

# Create the environment on first use
$(VENV)/bin/python: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --requirement requirements.txt
	touch $@

compile: $(PYTHON)
	$(BIGCOPIER) compile $(DESIGN) --build $(BUILD)

unit-test: $(PYTHON)
	PYTHONPATH=src $(PYTHON) -m pytest -v -s tests

signoff: compile
	@start=$$(date +%s); signoff run $(SIGNOFF); status=$$?; \
	echo "signoff run: $$(( $$(date +%s) - start )) s on $$(nproc) cores"; exit $$status

test: unit-test signoff

clean:
	rm -rf $(BUILD)
