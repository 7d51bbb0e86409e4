# tahr-gain

CONFIG := signoff/tahr_gain.toml
CORE := signoff/core.toml
PYTHON ?= python3
KLAYOUT ?= klayout
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
CELLS_DRAWN := ota qfg_leak

.PHONY: all deps build test layout rules signoff check func plots startup thdsweep step sweep bode thdfreq steady wells crossings robust logic flow enload clean

all: check

# Python packages, one list for every target
deps:
	@echo "deps: installing requirements.txt"
	@$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt 2>/dev/null \
	  || $(PYTHON) -m pip install --quiet --disable-pip-version-check --break-system-packages -r requirements.txt

# tools and configuration
build: deps
	@echo "build: checking tools"
	@command -v ngspice >/dev/null || { echo "build: ngspice not found"; exit 1; }
	@command -v signoff >/dev/null || { echo "build: signoff not found"; exit 1; }
	@command -v $(KLAYOUT) >/dev/null || { echo "build: klayout not found"; exit 1; }
	@command -v openvaf >/dev/null || { echo "build: openvaf not found"; exit 1; }
	@$(PYTHON) -c "import numpy, scipy" || { echo "build: numpy or scipy not found"; exit 1; }
	@for tool in iverilog vvp yosys openroad; do \
	  command -v $$tool >/dev/null || { echo "build: $$tool not found"; exit 1; }; \
	done
	@echo "build: reading $(CONFIG) and $(CORE)"
	signoff validate $(CONFIG)
	signoff validate $(CORE)

# drawn core, one script a cell
layout: $(CELLS_DRAWN:%=build/gds/%.gds)

# a TMPDIR a cell: the kit's PCell library writes and removes a file of fixed name there
build/gds/%.gds: layout/%.py
	@mkdir -p build/gds build/tmp/$*
	@echo "layout: drawing $*"
	TMPDIR=$(abspath build/tmp/$*) KLAYOUT_PATH=$(KLAYOUT_PATH) $(KLAYOUT) -zz -r layout/$*.py -rd out=$@

# own measure of LU.b and the wide-line space, beside the kit's DRC
# and the leak cell's well junctions in the netlist against its GDS
rules: layout
	@for cell in $(CELLS_DRAWN); do \
	  echo "rules: $$cell"; \
	  $(PYTHON) measure/layout_rules.py build/gds/$$cell.gds --cell $$cell || exit 1; \
	done
	@echo "rules: qfg_leak wells against spice/qfg_leak_wells.sp"
	@$(PYTHON) measure/wells.py build/gds/qfg_leak.gds --spice build/qfg_leak_wells.sp >/dev/null
	@diff spice/qfg_leak_wells.sp build/qfg_leak_wells.sp \
	  || { echo "rules: spice/qfg_leak_wells.sp differs from the drawn cell; run make wells"; exit 1; }

# the leak cell's well junctions, generated from its GDS, for the gate-node budget benches
wells: layout
	$(PYTHON) measure/wells.py build/gds/qfg_leak.gds --spice spice/qfg_leak_wells.sp

# measurement script tests
test: deps
	$(PYTHON) -m pytest -v tests

# whole sign-off runs: the whole circuit, then the drawn cells alone
signoff: layout
	@status=0; for config in $(CONFIG) $(CORE); do \
	  echo "signoff: running $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

check: build test rules signoff

# main job: whole-circuit transient at typical through all four codes
func: deps layout
	signoff sim $(CONFIG) func --corner tt --out build/func
	$(PYTHON) scripts/plot_func.py build/func/spec/func/tt/func.dat build/func_tt.png

# pictures of the drawn cells for the documents
plots: layout
	@for cell in $(CELLS_DRAWN); do \
	  KLAYOUT_PATH=$(KLAYOUT_PATH) $(KLAYOUT) -zz -r scripts/plot_layout.py -rd gds=build/gds/$$cell.gds \
	    -rd png=doc/layout_$$cell.png || exit 1; \
	done

# start-up under signal at the slowest corner, for the datasheet
startup: deps layout
	signoff sim $(CONFIG) startup --corner slow_cold --out build/startup
	$(PYTHON) scripts/plot_startup.py build/startup/spec/startup/slow_cold/startup.dat doc/startup.png \
	  --title "startup bench at slow_cold (ss, 1.08 V, -40 C), code 3: ota and qfg_leak extracted"

# THD against amplitude on transistors at the THD row's corner, for the datasheet
thdsweep: deps layout
	rm -rf build/thdamp
	signoff sim scripts/thdamp.toml thdamp --corner slow_cold --at outpp=0.15,0.3,0.6,1.2,1.5,1.8 \
	  -j $(or $(JOBS),2) --out build/thdamp
	$(PYTHON) scripts/plot_thdamp.py build/thdamp/spec/thdamp doc/thd_amplitude.png \
	  --title "thdamp bench at slow_cold (ss, 1.08 V, -40 C), 12 dB, 10 kHz: ota and qfg_leak extracted"

# corner crossings outside CI, recorded in the design notes
crossings: deps layout
	$(PYTHON) scripts/crossings.py

# reset edge population outside CI: stops and finishes over perturbed power-ups and mc18 samples
robust: deps layout
	$(PYTHON) scripts/robust.py --out build/robust -j $(or $(JOBS),2)

# gain-decode logic: Icarus bench on the RTL and the kit-cell netlist
logic:
	bash scripts/logic.sh --strict

# gain-decode flow: stock OpenROAD flow, slack at two corners, violations
flow:
	NUM_CORES=$(or $(NUM_CORES),2) bash flow/run.sh

# enable loads of both capbanks at every corner, for flow/constraint.sdc
enload: deps
	signoff sim scripts/enload.toml enload --corner tt,slow_cold,slow_hot,fast_hot -j 2 \
	  --out build/enload

# model records at tt; each target first runs the model bench at tt for its parameters
MODEL_RUN := build/model_tt/spec/model/tt

step: deps layout
	@echo "step: model bench at tt for the parameters"
	signoff sim $(CONFIG) model --corner tt --out build/model_tt
	$(PYTHON) scripts/model_records.py step --run $(MODEL_RUN) --png doc/model_step.png

sweep: deps layout
	@echo "sweep: model bench at tt for the parameters"
	signoff sim $(CONFIG) model --corner tt --out build/model_tt
	$(PYTHON) scripts/model_records.py sweep --run $(MODEL_RUN) --png doc/model_sweep.png

# closed loop at each code, transistors and model, from the model bench at tt
bode: deps layout
	signoff sim $(CONFIG) model --corner tt --at code=0,1,2,3 -j 2 --out build/bode
	$(PYTHON) scripts/model_records.py bode --runs build/bode/spec/model --png doc/closed_loop.png

# THD against frequency and amplitude from the model, the transistors of the same run beside
THDFREQ_RUN ?= build/thdfreq
thdfreq: deps layout
	signoff sim $(CONFIG) model thd12 --corner tt -j 2 --out $(THDFREQ_RUN)
	$(PYTHON) scripts/plot_thdfreq.py --run $(THDFREQ_RUN)/spec/model/tt --thd12 $(THDFREQ_RUN)/spec/thd12/tt \
	  --out $(THDFREQ_RUN)/model --png doc/thd_frequency.png --name "make thdfreq" --corner tt

# the gate node to steady state, outside CI: one long transient beside the quasi-static figures
# of the same mismatch sample, and the transient THD at 100 Hz at fast_hot
steady: deps layout
	rm -rf build/steady
	@echo "steady: slow_cold, mismatch samples 1 and 2 (signoff sim takes none or two or more), 1.2 Vpp at 1 kHz and 18 dB, 0.4 s"
	signoff sim scripts/steady.toml steady --corner slow_cold --samples 2 --at freq=1k --at code=3 -j 2 --out build/steady/mc
	@for record in build/steady/mc/spec/steady/*/steady.dat; do \
	  echo "steady: THD of the last 20 periods in $$record"; \
	  $(PYTHON) measure/thd.py --tran $$record --freq 1000 --fs 500e3 --first 0.38 --count 10000 || exit 1; \
	done
	@echo "steady: quasi-static figures of the same samples"
	signoff sim $(CONFIG) qsmc --corner slow_cold --samples 2 -j 2 --out build/steady/qs
	@echo "steady: fast_hot, 100 Hz at 12 dB, 0.6 and 1.2 Vpp, 0.4 s"
	signoff sim scripts/steady.toml steady --corner fast_hot --at freq=100 --at code=2 --at outpp=0.6,1.2 \
	  -j 2 --out build/steady/thd
	@for record in build/steady/thd/spec/steady/*/steady.dat; do \
	  echo "steady: THD of the last 20 periods in $$record"; \
	  $(PYTHON) measure/thd.py --tran $$record --freq 100 --fs 50e3 --first 0.2 --count 10000 || exit 1; \
	done

clean:
	rm -rf build
