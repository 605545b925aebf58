VENV ?= build/venv
PYTHON := $(VENV)/bin/python
PROFILE ?= ci
JOBS ?= $(shell nproc)
VEMTA := PYTHONPATH=$(CURDIR) $(PYTHON) -m vemta --jobs $(JOBS)

.PHONY: audit check install test devices fit run signoff full

audit: install
	$(VEMTA) run --profile $(PROFILE)

check: install test run signoff

install: $(VENV)/.installed

# dependencies only: the package runs from the work tree, so a patched copy runs its own code
$(VENV)/.installed: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check $$(python3 -c 'import tomllib; p = tomllib.load(open("pyproject.toml", "rb"))["project"]; print(" ".join(p["dependencies"] + p["optional-dependencies"]["test"]))')
	touch $@

test: install
	PYTHONPATH=$(CURDIR) $(PYTHON) -m pytest -q

devices: install
	$(VEMTA) devices --profile $(PROFILE)

fit: install
	$(VEMTA) fit --profile $(PROFILE)

run: install
	$(VEMTA) run --profile $(PROFILE)

signoff: install
	signoff run signoff/devices.toml

# the committed model, report and manual figures come from the full profile
full: install
	$(VEMTA) --build build/full run --profile full --report reports/devices-full.md
	mkdir -p models doc/images
	cp build/full/fit/mismatch.lib models/mismatch.lib
	cp build/full/report/pelgrom_dvth_nmos.png build/full/report/length_didsat.png build/full/report/errors.png doc/images/
