VENV ?= build/venv
PYTHON := $(VENV)/bin/python
PROFILE ?= ci
JOBS ?= $(shell nproc)
VEMTA := PYTHONPATH=$(CURDIR) $(PYTHON) -m vemta --jobs $(JOBS)
comma := ,

.PHONY: audit transistors check install test extract devices fit run signoff full full-cells proof power constraints ci-report ci-library seed-study

# the spread of the committed libraries' LVF tables, into reports/audit.md, with no simulation
audit: install
	$(VEMTA) audit

# polarity and nodes of every transistor of the full profile's cells, which the audit's swap names; the cells are
# extracted as make full-cells extracts them, with signoff's own log kept apart from build/signoff/lib
LIBRARY_CELLS = $(shell python3 -c 'import tomllib; print(" ".join(tomllib.load(open("vemta.toml", "rb"))["profile"]["full"]["cells"]))')
transistors: install
	signoff extract signoff/lib.toml $(LIBRARY_CELLS) --to build/extracted --out build/signoff/extract
	$(VEMTA) transistors --profile full

check: install test run signoff

install: $(VENV)/.installed

# dependencies only: the package runs from the work tree, so a patched copy runs its own code
$(VENV)/.installed: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check $$(python3 -c 'import tomllib; p = tomllib.load(open("pyproject.toml", "rb"))["project"]; print(" ".join(p["dependencies"] + p["optional-dependencies"]["test"]))')
	touch $@

test: install
	PYTHONPATH=$(CURDIR) $(PYTHON) -m pytest -q

# the kit layouts of lib_ci's cells, extracted with capacitors as signoff simulates them
extract:
	signoff extract signoff/lib_ci.toml --to build/extracted

devices: install
	$(VEMTA) devices --profile $(PROFILE)

fit: install
	$(VEMTA) fit --profile $(PROFILE)

# the ci run's report goes to build/report/devices.md; the committed one changes only through ci-report
run: install extract
	$(VEMTA) run --profile $(PROFILE)

signoff: install
	signoff run signoff/devices.toml
	signoff run signoff/lib_ci.toml

# the committed model, report and manual figures come from the full profile's device stages
full: install
	$(VEMTA) --build build/full devices --profile full
	$(VEMTA) --build build/full fit --profile full
	$(VEMTA) --build build/full inject --profile full
	$(VEMTA) --build build/full report --profile full --report reports/devices-full.md
	mkdir -p models doc/images
	cp build/full/fit/mismatch.lib models/mismatch.lib
	cp build/full/report/pelgrom_dvth_nmos.png build/full/report/length_didsat.png build/full/report/errors.png doc/images/

# one part of the full library, for instance make full-cells CELLS=sg13g2_dfrbpq_1 CORNERS=slow_1p08V_125C:
# the fragment lib/CORNER/CELL.lib and its report, the assembled lib/CORNER.lib, the sigma gate on every fragment
# of the corner, the library's report lib/CORNER.md, and signoff's verdict on it in lib/signoff-lib.txt
full-cells: install
	signoff extract signoff/lib.toml $(subst $(comma), ,$(CELLS)) --to build/extracted
	$(VEMTA) --build build/full run --profile full --cells $(CELLS) --corners $(CORNERS)
	built=$$(ls lib/$(CORNERS)/*.lib | xargs -n1 basename | sed 's/\.lib$$//' | paste -sd,); \
	$(VEMTA) --build build/full verify --profile full --cells $$built --corners $(CORNERS)
	signoff run signoff/lib.toml > lib/signoff-lib.txt; status=$$?; cat lib/signoff-lib.txt; \
	$(VEMTA) --build build/full report --profile full --library --corners $(CORNERS) --signoff build/signoff/lib \
	&& exit $$status

# the off-grid proof of built corners, for instance make proof CORNERS=slow_1p08V_125C: each fragment's figures
# lib/CORNER/CELL.proof.json, the report lib/CORNER.proof.md, lib/CORNER.lib assembled without the tables that
# missed, and signoff's verdict on the libraries in lib/signoff-lib.txt
comma_cells = $(subst $(space),$(comma),$(LIBRARY_CELLS))
space := $(empty) $(empty)
proof: install
	signoff extract signoff/lib.toml $(LIBRARY_CELLS) --to build/extracted --out build/signoff/extract
	for corner in $(subst $(comma), ,$(CORNERS)); do \
		$(VEMTA) --build build/full proof --profile full --cells $(comma_cells) --corners $$corner || exit 1; \
	done
	signoff run signoff/lib.toml > lib/signoff-lib.txt; status=$$?; cat lib/signoff-lib.txt; exit $$status

# the timing arcs, internal power and pin capacitance of built fragments again, for instance make power
# CORNERS=slow_1p08V_125C: vemta power writes them into each fragment lib/CORNER/CELL.lib with the report
# lib/CORNER.power.md, and keeps the constraint, pulse-width, ocv sigma and leakage tables; the proof of each
# corner and signoff's verdict follow as in make proof
power: install
	signoff extract signoff/lib.toml $(LIBRARY_CELLS) --to build/extracted --out build/signoff/extract
	$(VEMTA) --build build/full power --profile full --cells $(comma_cells) --corners $(CORNERS)
	$(MAKE) proof CORNERS=$(CORNERS)

# the constraint and pulse-width tables of built fragments on refined grids, for instance make constraints
# CORNERS=slow_1p08V_125C: vemta constraints characterises the cells again, writes those tables into each
# fragment with the report lib/CORNER.constraints.md and keeps the others; the proof and signoff follow
constraints: install
	signoff extract signoff/lib.toml $(LIBRARY_CELLS) --to build/extracted --out build/signoff/extract
	$(VEMTA) --build build/full constraints --profile full --cells $(comma_cells) --corners $(CORNERS)
	$(MAKE) proof CORNERS=$(CORNERS)

ci-report: install extract
	$(VEMTA) run --profile ci --report reports/devices.md --sigma-report reports/sigma.md

# the committed CI library, from a CI-profile run with the same counts, for signoff's rebuilt check; the
# sigma stage needs the CI fit
ci-library: install extract
	$(VEMTA) devices --profile ci
	$(VEMTA) fit --profile ci
	$(VEMTA) characterize --profile ci
	$(VEMTA) sigma --profile ci
	$(VEMTA) liberty --profile ci
	mkdir -p lib/ci
	cp build/lib/ci/*.lib lib/ci/

# the ci profile at its own base seed and at four others. Each build is fitted as it stands and, into BUILD/swap,
# by a copy of the package with the kparw and kparl swap planted, on the same device figures. vemta fit exits 1
# when a gate fails and 2 on an error: the clean fit may exit 1, which the study reports, and the planted one
# must exit 1
STUDY_SEEDS ?= 31000 41000 51000 61000
STUDY_BUILDS := build $(addprefix build/seeds/,$(STUDY_SEEDS))
SWAP := build/seeds/swap
# PYTHONSAFEPATH keeps the work tree's own vemta/ off the path, so that the copy is the one imported
SWAP_VEMTA := PYTHONSAFEPATH=1 PYTHONPATH=$(CURDIR)/$(SWAP) $(PYTHON) -m vemta --jobs $(JOBS)
seed-study: install
	rm -rf $(SWAP) && mkdir -p $(SWAP)
	cp -r vemta $(SWAP)/ && rm -rf $(SWAP)/vemta/__pycache__
	patch -p1 -d $(SWAP) < tests/faults/kparw_kparl_swap.patch
	$(VEMTA) devices --profile ci
	for seed in $(STUDY_SEEDS); do \
		$(VEMTA) --build build/seeds/$$seed devices --profile ci --seed $$seed || exit 1; \
	done
	for build in $(STUDY_BUILDS); do \
		rm -rf $$build/fit/result.json $$build/swap; \
		mkdir -p $$build/swap && ln -s ../devices $$build/swap/devices; \
		$(VEMTA) --build $$build fit --profile ci; [ $$? -le 1 ] || exit 1; \
		$(SWAP_VEMTA) --build $$build/swap fit --profile ci; status=$$?; \
		[ $$status -eq 1 ] || { echo "seed-study: the planted swap exited $$status on $$build"; exit 1; }; \
	done
	$(VEMTA) study $(STUDY_BUILDS) --report reports/seed-study.md
