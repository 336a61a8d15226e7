# ----------------------------------------------------------------------------
# Makefile  targets of nookcoil-lna
# ----------------------------------------------------------------------------
VENV    := .venv
PYTHON  := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

CONFIGS := $(filter-out %.limits.toml signoff/benches.toml,$(wildcard signoff/*.toml))
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
GDS     := build/gds/lna_core.gds

.PHONY: typ corners crossings model iip3 budget integration datasheet gds layout plot test pytest signoff venv clean

# ---------------------------------------------------------------- set-up
venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

# ---------------------------------------------------------------- typical
typ: venv gds
	signoff sim signoff/lna.toml sparams --corner tt
	signoff sim signoff/lna.toml noise --corner tt
	$(PYTHON) -m nookcoil.post table \
	  build/signoff/lna.sim.sparams/spec/sparams/tt \
	  build/signoff/lna.sim.noise/spec/noise/tt

# ---------------------------------------------------------------- corners
# RUNS signoff sim runs side by side, each in a run folder of its own
RUNS ?= 4

corners: venv gds
	$(PYTHON) -m nookcoil.corners corners --runs $(RUNS)

crossings: venv gds
	$(PYTHON) -m nookcoil.corners crossings --runs $(RUNS)

# ---------------------------------------------------------------- model
model: venv gds
	signoff sim signoff/lna.toml model model_tone --samples 0 -j 2

# ---------------------------------------------------------------- records
# The model's long two-tone takes each corner's card from the model_tone runs.
iip3: venv gds
	signoff sim signoff/lna.toml model_tone --samples 0 -j 2
	$(PYTHON) -m nookcoil.modelbench record
	$(PYTHON) -m nookcoil.records

budget: venv gds
	$(PYTHON) -m nookcoil.budget

# The package bench under each bond wire, ground return and pad condition.
integration: venv gds
	$(PYTHON) -m nookcoil.integration

# Reads the last signoff runs under build/signoff and the records in doc/
datasheet: venv
	$(PYTHON) -m nookcoil.datasheet

# ---------------------------------------------------------------- layout
# Always redrawn, so that a patched script in a copy of the project reaches its GDS.
# The kit's PCell library writes scratch modules to the temporary folder, so each
# copy draws with its own, and a failed draw leaves no stale GDS behind.
gds:
	rm -f $(GDS)
	mkdir -p build/klayout
	TMPDIR=$(CURDIR)/build/klayout $(KLAYOUT) -r layout/lna_core.py -rd output=$(GDS)
	test -s $(GDS)

layout: venv gds
	signoff run signoff/lna_core.toml
	signoff run signoff/lna.toml

plot: venv gds
	$(PYTHON) doc/plot_layout.py $(GDS) doc/layout.png

# ---------------------------------------------------------------- tests
test: pytest gds signoff

pytest: venv
	$(PYTHON) -m pytest -q tests

signoff: venv
	@status=0; \
	for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; \
	echo "---- signoff/pending"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
