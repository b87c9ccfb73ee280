# FIEL: integer-N bang-bang digital PLL on IHP SG13G2. `make help` lists the targets.
PYTHON ?= python3
BENCH  ?= dco
CORNER ?= tt
SIGNOFF_CONFIG := signoff/fiel.toml
DCO_CONFIG := signoff/fiel_dco.toml

.PHONY: all deps lock plots test sim spread tables spur-sweep model-tables layout flow help

all: lock plots ## install the Python requirements, lock the loop at typical and write docs/plots

deps: ## install the Python packages that the project imports
	$(PYTHON) -m pip install --quiet -r requirements.txt

lock: deps layout ## the loop bench at tt (settling run, ten transistor cycles) on the drawn core's extraction
	signoff sim $(SIGNOFF_CONFIG) loop --corner tt

plots: deps layout ## tuning curves (dco bench at tt) and the lock transient (the last `make lock`) into docs/plots
	signoff sim $(SIGNOFF_CONFIG) dco --corner tt
	$(PYTHON) -m fiel.plots

test: deps ## pytest, then `signoff run` of both configurations (the drawn core's beside the whole), then the pending list
	$(PYTHON) -m pytest -q -n auto --dist loadgroup tests
	$(MAKE) layout
	@# the drawn core's configuration (about 3 minutes) runs beside the whole one; its log is printed after it
	signoff run $(DCO_CONFIG) > build/signoff_fiel_dco.log 2>&1 & core=$$!; \
	signoff run $(SIGNOFF_CONFIG); whole=$$?; \
	wait $$core; drawn=$$?; \
	echo "== signoff run $(DCO_CONFIG) =="; cat build/signoff_fiel_dco.log; \
	echo "== signoff/pending: what is not signed off yet =="; cat signoff/pending; \
	test $$whole -eq 0 && test $$drawn -eq 0

sim: layout ## one bench at one corner: make sim BENCH=dco CORNER=tt
	signoff sim $(SIGNOFF_CONFIG) $(BENCH) --corner $(CORNER)

spread: layout ## the dco bench at the three corners and both crossings, then S' and both sides of R >= 1.15 S' (R1, R21)
	mkdir -p build/spread
	signoff sim $(SIGNOFF_CONFIG) dco --corner tt --at temp=27 --at vdd=1.2 --at vdco=1.0 --out build/spread/tt
	signoff sim $(SIGNOFF_CONFIG) dco --corner ss_hot --at temp=125 --at vdd=1.14 --at vdco=0.95 --out build/spread/ss_hot
	signoff sim $(SIGNOFF_CONFIG) dco --corner ff_cold --at temp=-40 --at vdd=1.26 --at vdco=1.05 --out build/spread/ff_cold
	signoff sim $(SIGNOFF_CONFIG) dco --corner ff_cold --at temp=125 --at vdd=1.14 --at vdco=0.95 --out build/spread/fast_hot
	signoff sim $(SIGNOFF_CONFIG) dco --corner ss_hot --at temp=-40 --at vdd=1.14 --at vdco=0.95 --out build/spread/slow_cold
	$(PYTHON) -m fiel.spread build/spread/*/spec/dco/*/run.log

spur-sweep: deps ## dither-spur sweep: every fraction, PRNG off and weights 1-8, every corner -> docs/spur_sweep.md (long)
	$(PYTHON) -m fiel.model.spur_sweep $(if $(SPUR_MEAS),--meas $(SPUR_MEAS))

model-tables: deps layout ## the model's per-corner DCO tables (fiel/model/tables/) from the dco bench at each corner
	for c in tt ss_hot ff_cold; do signoff sim $(SIGNOFF_CONFIG) dco --corner $$c --out build/tables/$$c || exit 1; done
	$(PYTHON) -m fiel.model.tables $(foreach c,tt ss_hot ff_cold,$(c)=build/tables/$(c)/spec/dco/$(c)/run.log)

layout: deps ## the DCO core drawn by layout/fiel_dco_core.py: build/layout/fiel_dco_core.gds, docs/plots/layout_dco.png
	mkdir -p build/layout
	$(PYTHON) layout/fiel_dco_core.py

flow: deps ## the logic through the OpenROAD flow and the flow bench by hand (build/flow), then docs/plots/layout_logic.png
	$(PYTHON) -m fiel.bench flow
	$(PYTHON) -m fiel.flow_bench png build/flow

tables: deps ## re-sweep the gm/ID and inverter-delay tables into char/tables
	$(PYTHON) char/sweep.py

help: ## this list
	@grep -hE '^[a-z-]+:.*## ' $(MAKEFILE_LIST) | sed -E 's/:.*## /\t/' | expand -t 10

# the logic's d_cosim build and its smoke run (bench side)
include benches/cosim/cosim.mk
