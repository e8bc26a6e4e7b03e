# Bodlyn build, tests and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: all gmid layout layout-plot test signoff ci top model trim level-check dead-core plots clean

all: gmid

# gm/ID tables of the kit's low-voltage MOS
gmid:
	$(PYTHON) -m bodlyn.gmid --process tt --temp 27 --out build/gmid

# drawn LNA core
layout:
	$(PYTHON) layout/lna_core.py --out build/gds/lna_core.gds

layout-plot: layout
	$(PYTHON) layout/plot.py build/gds/lna_core.gds doc/plots/lna_core_layout.png

# unit tests of the measurements, the raw reader and the trim picker
test:
	$(PYTHON) -m pytest -v tests

# every configuration, whole
signoff:
	@set -e; for config in $(CONFIGS); do echo "signoff run $$config"; $(SIGNOFF) run $$config; done

ci: gmid layout test signoff

# the main job: the whole macro converting at one corner
top:
	$(SIGNOFF) sim signoff/bodlyn.toml top --corner $(CORNER)

# the model's block runs beside the top transient at one corner
model:
	$(SIGNOFF) sim signoff/bodlyn.toml model --corner $(CORNER)

trim:
	$(SIGNOFF) sim signoff/bodlyn.toml trim --corner $(CORNER)

clean:
	rm -rf build

# recorded runs outside CI, failures too
level-check:
	$(PYTHON) -m bodlyn.records level_check

dead-core:
	$(PYTHON) -m bodlyn.records dead_core

.PHONY: crossings
crossings:
	$(PYTHON) -m bodlyn.crossings

# datasheet plots from schematic runs; the waveform plot reads the last `make top`
plots:
	$(PYTHON) -m bodlyn.plots --top-raw build/signoff/bodlyn.sim.top/spec/top/tt/top.raw
