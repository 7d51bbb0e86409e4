# tahr-gain

CONFIG := signoff/tahr_gain.toml
PYTHON ?= python3

.PHONY: all build test signoff check func clean

all: check

# tools and configuration
build:
	@echo "build: checking tools"
	@command -v ngspice >/dev/null || { echo "build: ngspice not found"; exit 1; }
	@command -v signoff >/dev/null || { echo "build: signoff not found"; exit 1; }
	@$(PYTHON) -c "import numpy" || { echo "build: numpy not found"; exit 1; }
	@echo "build: reading $(CONFIG)"
	signoff validate $(CONFIG)

# measurement script tests
test:
	$(PYTHON) -m pytest -v tests

# whole sign-off run, every bench at its corners
signoff:
	signoff run $(CONFIG)

check: build test signoff

# main job: whole-circuit transient at typical through all four codes
func:
	signoff sim $(CONFIG) func --corner tt --out build/func
	$(PYTHON) scripts/plot_func.py build/func/spec/func/tt/func.dat build/func_tt.png

clean:
	rm -rf build
