# restref build and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG = signoff/restref.toml
export PDK = ihp-sg13g2

.PHONY: all install fit netlists check-netlists test typical bench signoff check clean

all: netlists test typical

# Python packages, pinned
install:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore \
	    numpy==2.4.6 scipy==1.17.1 matplotlib==3.11.2 pytest==9.2.0 spicelib==1.6.4

# device characterisation
fit:
	$(PYTHON) fit/leakage_fit.py

# generated arrays
netlists:
	$(PYTHON) scripts/gen_arrays.py spice/restref_arrays.sp

check-netlists:
	$(PYTHON) scripts/gen_arrays.py build/restref_arrays.sp
	cmp build/restref_arrays.sp spice/restref_arrays.sp

test: install check-netlists
	$(PYTHON) -m pytest -q tests

# main job: Vref, power and TC at the typical corner
typical: install netlists
	$(SIGNOFF) sim $(CONFIG) vref --corner typical --samples 0
	$(SIGNOFF) sim $(CONFIG) power --corner typical
	$(SIGNOFF) sim $(CONFIG) tc --corner typical

# one bench at one corner: make bench BENCH=line CORNER=slow_cold
BENCH ?= vref
CORNER ?= typical
bench: netlists
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

signoff: netlists
	$(SIGNOFF) run $(CONFIG)

# the CI job
check: test signoff
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
