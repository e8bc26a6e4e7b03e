# Bodlyn build, tests and sign-off

SHELL := /bin/bash
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: all gmid layout layout-plot test signoff ci top model model-l2 trim level-check dead-core p1db noise-estimate match-centre model-decks merged-check sim-cost p1db-attempts pin-caps l2-core irr-transient image-tone plot-runs plots plot-bands clean

all: gmid

# gm/ID tables of the kit's low-voltage MOS
gmid:
	$(PYTHON) -m bodlyn.gmid --process tt --temp 27 --out build/gmid

# drawn blocks, and their extractions with merged fingers that the benches simulate
layout:
	$(PYTHON) layout/lna_core.py --out build/gds/lna_core.gds
	$(PYTHON) layout/extract.py build/gds/lna_core.gds --out build/pex/lna_core.spice
	$(PYTHON) layout/mixer.py --out build/gds/mixer.gds
	$(PYTHON) layout/extract.py build/gds/mixer.gds --out build/pex/mixer.spice
	$(PYTHON) layout/bias_core.py --out build/gds/bias_core.gds
	$(PYTHON) layout/extract.py build/gds/bias_core.gds --out build/pex/bias_core.spice
	$(PYTHON) layout/trim_mirror.py --out build/gds/trim_mirror.gds
	$(PYTHON) layout/extract.py build/gds/trim_mirror.gds --out build/pex/trim_mirror.spice
	$(PYTHON) layout/cmfb.py --out build/gds/cmfb.gds
	$(PYTHON) layout/extract.py build/gds/cmfb.gds --out build/pex/cmfb.spice

layout-plot: layout
	$(PYTHON) layout/plot.py build/gds/lna_core.gds doc/plots/lna_core_layout.png
	$(PYTHON) layout/plot.py build/gds/mixer.gds doc/plots/mixer_layout.png 600 670
	$(PYTHON) layout/plot.py build/gds/bias_core.gds doc/plots/bias_core_layout.png 1600 420
	$(PYTHON) layout/plot.py build/gds/trim_mirror.gds doc/plots/trim_mirror_layout.png 900 500
	$(PYTHON) layout/plot.py build/gds/cmfb.gds doc/plots/cmfb_layout.png 900 340

# unit tests of the measurements, the raw reader and the trim picker
test:
	$(PYTHON) -m pytest -v tests

# every configuration, whole, side by side
# The macro's run is the longest, and its model benches leave cores idle that the
# blocks' runs fill. Each run's output is printed whole as it ends.
SIGNOFF_LOGS := build/signoff-logs

signoff:
	@mkdir -p $(SIGNOFF_LOGS); declare -A names; status=0; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); echo "signoff run $$config: started"; \
	  $(SIGNOFF) run $$config > $(SIGNOFF_LOGS)/$$name.log 2>&1 & names[$$!]=$$config; \
	done; \
	while [ $${#names[@]} -gt 0 ]; do \
	  wait -n -p pid; code=$$?; config=$${names[$$pid]}; unset "names[$$pid]"; \
	  echo "signoff run $$config: exit $$code"; cat $(SIGNOFF_LOGS)/$$(basename $$config .toml).log; \
	  [ $$code -eq 0 ] || status=1; \
	done; \
	exit $$status

ci: gmid layout test signoff

# the main job: the whole macro converting at one corner
top:
	$(SIGNOFF) sim signoff/bodlyn.toml top --corner $(CORNER)

# the model's block runs beside the top transient at one corner
model:
	$(SIGNOFF) sim signoff/bodlyn.toml model --corner $(CORNER)

# the model against the top transient at L2, recorded
model-l2:
	$(PYTHON) -m bodlyn.records model_l2

trim:
	$(SIGNOFF) sim signoff/bodlyn.toml trim --corner $(CORNER)

clean:
	rm -rf build

# recorded runs outside CI, failures too
level-check:
	$(PYTHON) -m bodlyn.records level_check

dead-core:
	$(PYTHON) -m bodlyn.records dead_core

p1db:
	$(PYTHON) -m bodlyn.records p1db

noise-estimate:
	$(PYTHON) -m bodlyn.records noise_cascade

match-centre:
	$(PYTHON) -m bodlyn.records match_centre

model-decks:
	$(PYTHON) -m bodlyn.records model_decks

merged-check: layout
	$(PYTHON) -m bodlyn.records merged_core

# every timed stage of the top transient, then its record
sim-cost: merged-check
	$(PYTHON) -m bodlyn.sim_cost --all

p1db-attempts:
	$(PYTHON) -m bodlyn.records p1db_attempts

pin-caps: layout
	$(PYTHON) -m bodlyn.records pin_caps

l2-core:
	$(PYTHON) -m bodlyn.records l2_core

# the macro's rows with one finger's junctions on each merged MOS, then with their sum
.PHONY: merged-areas
merged-areas: layout
	$(PYTHON) -m bodlyn.records merged_areas

# image rejection with the LO running, against the iq bench over the same samples
irr-transient:
	$(PYTHON) -m bodlyn.records irr_transient

# top transient with the RF at the image
image-tone:
	$(PYTHON) -m bodlyn.records image_tone

.PHONY: crossings crossings-l2
crossings:
	$(PYTHON) -m bodlyn.crossings

# the L2 band's match and noise benches at the same crossings
crossings-l2:
	$(PYTHON) -m bodlyn.crossings --config signoff/bodlyn_l2.toml --benches match noise

# datasheet plots from runs at tt, with the core extracted; the runs go to build/plots
PLOT_RUNS := build/plots

plot-runs: layout
	$(SIGNOFF) sim signoff/bodlyn.toml match noise --corner tt --out $(PLOT_RUNS)/match_noise
	$(SIGNOFF) sim signoff/bodlyn_l2.toml match noise --corner tt --out $(PLOT_RUNS)/match_noise_l2
	$(SIGNOFF) sim signoff/bodlyn.toml trim --corner tt --samples 30 -j 3 --out $(PLOT_RUNS)/trim
	$(SIGNOFF) sim signoff/bodlyn.toml top --corner tt --out $(PLOT_RUNS)/top
	$(SIGNOFF) sim signoff/bodlyn.toml model --corner tt --out $(PLOT_RUNS)/model

plots: plot-runs layout-plot
	$(PYTHON) -m bodlyn.plots --runs $(PLOT_RUNS) --model-run $(PLOT_RUNS)/model/spec/model/tt

# S11 and NF of both bands alone, from their own match and noise runs at tt
plot-bands: layout
	$(SIGNOFF) sim signoff/bodlyn.toml match noise --corner tt --out $(PLOT_RUNS)/match_noise
	$(SIGNOFF) sim signoff/bodlyn_l2.toml match noise --corner tt --out $(PLOT_RUNS)/match_noise_l2
	$(PYTHON) -m bodlyn.plots --runs $(PLOT_RUNS) --only bands
