# ----------------------------------------------------------------------------
# Makefile  targets of nookcoil-lna
# ----------------------------------------------------------------------------
VENV    := .venv
PYTHON  := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: typ corners crossings test pytest signoff venv clean

# ---------------------------------------------------------------- set-up
venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

# ---------------------------------------------------------------- typical
typ: venv
	signoff sim signoff/lna.toml sparams --corner tt
	signoff sim signoff/lna.toml noise --corner tt
	$(PYTHON) -m nookcoil.post table \
	  build/signoff/lna.sim.sparams/spec/sparams/tt \
	  build/signoff/lna.sim.noise/spec/noise/tt

# ---------------------------------------------------------------- corners
corners: venv
	$(PYTHON) -m nookcoil.corners corners

crossings: venv
	$(PYTHON) -m nookcoil.corners crossings

# ---------------------------------------------------------------- tests
test: pytest signoff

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
