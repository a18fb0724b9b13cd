PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/pacholt.toml

.PHONY: all build test loop signoff clean

all: build

-include model/model.mk
-include rtl/logic.mk

build: model-osdi logic-cosim

test: build logic-reset
	$(PYTHON) -m pytest -q tests

loop: build
	$(SIGNOFF) sim $(CONFIG) loop --corner tt

signoff: build
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
