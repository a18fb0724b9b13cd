PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/pacholt.toml

SWEEPS := sweeps/pacholt_sweeps.toml
CORNER ?= tt

.PHONY: all build test loop full-period tuning signoff clean

all: build

-include model/model.mk
-include rtl/logic.mk

build: model-osdi logic-cosim

test: build logic-reset logic-cosim-check
	$(PYTHON) -m pytest -q tests

loop: build
	$(SIGNOFF) sim $(CONFIG) loop --corner $(CORNER)

# the loop bench's full-period step against the model's, outside CI
full-period: build
	$(SIGNOFF) sim $(SWEEPS) full_period --corner $(CORNER)

# the tuning bench of CI with the oscillator's gains on vp and vn added
tuning: build
	$(SIGNOFF) sim $(SWEEPS) tuning --corner $(CORNER)

signoff: build
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
