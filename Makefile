PYTHON ?= python3
VENV := .venv
RUN := NODRED_CALLER='make$(if $(MAKECMDGOALS), $(MAKECMDGOALS))' $(VENV)/bin/python -m nodred.cli
JOBS ?= 2

.PHONY: all test full fixtures signoff clean

all: $(VENV)/installed
	$(RUN) characterise --jobs $(JOBS)
	$(RUN) run --jobs $(JOBS)

test: $(VENV)/installed
	$(VENV)/bin/python -m pytest -q

full: $(VENV)/installed
	$(RUN) characterise --jobs $(JOBS)
	$(RUN) run --all --jobs $(JOBS)

fixtures: $(VENV)/installed
	$(RUN) extract --all

signoff: all
	signoff run signoff/clock_nets.toml
	signoff run signoff/clock_cells.toml

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --no-cache-dir -e '.[test]'
	touch $@

clean:
	rm -rf build
