# sdm: make targets. The two that set up a fresh machine's first runs:
#   make dc     the main job: the whole modulator on transistors at tt, DC input +0.25 FS, with
#               the first integrator drawn and extracted (it runs `make layout` first);
#               prints the triangular-weighted 256-sample mean (mean_fs) and its error (err_fs),
#               and the model's at the same corner and input (model_mean_fs, model_err_fs)
#   make test   the project's own tests (pytest)
# Longer runs, each one bench at one corner or a short list of them:
#   make model      the ideal loop: SQNR, swings, capacitor ratios (model/ideal_loop.py)
#   make review     the design-review runs of doc/review.md, tables in doc/results/
#   make crossings  each block's shortest bench at the crossed corners of corners/crossings.toml,
#                   table in doc/crossings.md (outside CI)
#   make signoff    the whole sign-off, each configuration in turn (CI runs them side by side;
#                   over an hour on 8 cores: start it in the background)
#   make model-bench  the real-number model's bench at fast, 125 C (rows sndr, mismatch_drop)
#   make readme-table RUN="..."   the results table of README.md and doc/datasheet.md from the
#                   last sign-off run (TABLE=... another run's table.md), named in RUN
#   make datasheet-plots RUN="..." [FOLDER=...]   doc/spectrum.png, sndr_levels.png, dc_transfer.png
#                   from a sign-off run's folder (default build/signoff/sdm); needs
#                   requirements-plots.txt (matplotlib), outside CI
#   make layout     the eight blocks drawn: build/gds/<block>.gds (layout/int1.py for ota1 and sc1,
#                   layout/<block>.py for the others), extracted (signoff extract) with fingers
#                   joined: build/pex/<block>.spice; make layout-<block>: one of them
CONFIG := signoff/sdm.toml
PDK_ROOT ?= /opt/pdk
SIM := signoff sim $(CONFIG)

.PHONY: dc test model model-bench review crossings signoff readme-table datasheet-plots layout

dc: layout
	$(SIM) dc --corner tt --at vin=0.25

test:
	python3 -m pytest -q tests

model:
	python3 -m model.ideal_loop

model-bench: layout
	$(SIM) model --corner fast --at temp=125

review: layout
	mkdir -p doc/results
	python3 -m model.ideal_loop > doc/results/ideal_loop.txt
	tools/sim_table.sh signoff/sdm.toml tools/review_runs.txt > doc/results/review_runs.md

crossings:
	{ cat corners/crossings_intro.md; tools/sim_table.sh corners/crossings.toml corners/crossings_runs.txt; } > doc/crossings.md.new
	mv doc/crossings.md.new doc/crossings.md

signoff: layout
	for config in signoff/*.toml; do case $$config in *.limits.toml) ;; *) signoff run $$config || exit 1;; esac; done

# RUN reaches the scripts through the environment ("$$RUN"), never pasted into the recipe, so
# backticks in a run's name stay text (a $ must be written $$, as make reads it first)
export RUN

readme-table:
	tools/readme_table.sh "$$RUN" $(or $(TABLE),build/signoff/sdm/spec/table.md) README.md
	tools/readme_table.sh "$$RUN" $(or $(TABLE),build/signoff/sdm/spec/table.md) doc/datasheet.md

datasheet-plots:
	python3 -m tools.datasheet_plots $(or $(FOLDER),build/signoff/sdm) "$$RUN"

# the drawn blocks; int1.py draws ota1 (layout/ota1_part.py) and sc1
DRAWN := ota1 sc1 ota2 sc2 comparator clkgen dacdrv bias
KL := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -b -r

layout:
	mkdir -p build/gds build/pex
	$(KL) layout/int1.py
	$(KL) layout/ota1_part.py
	for c in $(filter-out ota1 sc1,$(DRAWN)); do $(KL) layout/$$c.py || exit 1; done
	signoff extract layout/extract.toml $(DRAWN)
	for c in $(DRAWN); do python3 -m tools.pex_merge build/extracted/$$c.spice build/pex/$$c.spice || exit 1; done

# one block alone (not ota1 or sc1): drawn, extracted, fingers joined
layout-%:
	mkdir -p build/gds build/pex
	$(KL) layout/$*.py
	signoff extract layout/extract.toml $*
	python3 -m tools.pex_merge build/extracted/$*.spice build/pex/$*.spice
