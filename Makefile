# restref build and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
KLAYOUT ?= klayout
CONFIG = signoff/restref.toml
DRAWN_CONFIG = layout/restref_core.toml
export PDK = ihp-sg13g2

.PHONY: all install fit netlists check-netlists test typical bench signoff spread check clean rules layout drawn welldiode

all: netlists test typical

# Python packages, pinned
install:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore \
	    numpy==2.4.6 scipy==1.17.1 matplotlib==3.11.2 pytest==9.2.0 spicelib==1.6.4 klayout==0.30.12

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

# main job: Vref, power and TC at the typical corner, the three benches side by side
TYPICAL = vref power tc
typical: install netlists
	@mkdir -p build
	@for bench in $(TYPICAL); do \
	    echo "typical: $$bench started"; \
	    ( SWEEP_JOBS=$$(nproc) $(SIGNOFF) sim $(CONFIG) $$bench --corner typical --samples 0 > build/typical_$$bench.log 2>&1; \
	      echo $$? > build/typical_$$bench.status ) & \
	done; wait; \
	for bench in $(TYPICAL); do \
	    cat build/typical_$$bench.log; \
	    test "$$(cat build/typical_$$bench.status)" = 0 || { echo "typical: $$bench failed"; exit 1; }; \
	done

# one bench at one corner: make bench BENCH=line CORNER=slow_cold
BENCH ?= vref
CORNER ?= typical
bench: netlists
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

signoff: netlists
	$(SIGNOFF) run $(CONFIG)

# tc with the stand-in n-well diodes of spice/restref_wells.sp, typical then fast_hot
WELLDIODE_CONFIG = layout/restref_welldiode.toml
welldiode: netlists
	@failed=; \
	for corner in typical fast_hot; do \
	    echo "welldiode: tc at $$corner started"; \
	    $(SIGNOFF) sim $(WELLDIODE_CONFIG) tc --corner $$corner --samples 0 --out build/welldiode/$$corner || failed="$$failed $$corner"; \
	    cat build/welldiode/$$corner/spec/tc/$$corner/command.log; \
	done; \
	test -z "$$failed" || { echo "welldiode: tc missed a row or gave no figure at$$failed"; exit 1; }

# drawn core: build/layout/restref_core.gds and doc/restref_core_layout.png
layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -r layout/restref_core.py

# DRC, LVS and extraction of the drawn core, then the project's own LU.b and spacing measurement
drawn: layout install
	$(SIGNOFF) run $(DRAWN_CONFIG) --only drc,lvs,pex -j 2
	$(PYTHON) layout/rules.py build/layout/restref_core.gds

# layout rules LU.b and wide-metal spacing: make rules GDS=build/layout/restref_core.gds
rules: install
	@test -n "$(GDS)" || { echo "rules: set GDS=file.gds"; exit 2; }
	$(PYTHON) layout/rules.py $(GDS) $(if $(CELL),--cell $(CELL))

# each device group's share of the Vref mismatch spread, about an hour on 2 cores
SPREAD_JOBS ?= 2
spread: install netlists
	$(PYTHON) scripts/spread_shares.py --out build/spread -j $(SPREAD_JOBS)

# the CI job
check: test signoff
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
