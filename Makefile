SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c
PYTHON ?= python3
VENV := .venv
CONFIG := signoff/gurla.toml
BENCHES := sp noise power tran bias mc model
# benches of the other configurations, named CONFIG.BENCH
OTHER_BENCHES := gurla_ld.coil gurla_dg.coil gurla_diff.sp gurla_diff.noise gurla_diff.power gurla_diff.tran gurla_diff.bias gurla_diff.mc

export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all typical test check layout layout-png coil-plot signoff pending side-runs diff-side-runs crossings prelayout datasheet touchstone linearity clean

all: typical

$(VENV)/ready: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q -r requirements.txt
	touch $@

# main job: every bench once at the typical corner
# the benches run side by side, each in its own run folder, and build/typical.txt joins their logs in the
# order of BENCHES, so the record reads the same whatever finished first
# with -k every bench runs to its end, so one failure still leaves the others' figures
TYPICAL_LOGS := $(BENCHES:%=build/typical/%.txt) $(OTHER_BENCHES:%=build/typical/%.txt)

# the hundred mismatch runs take every core that signoff finds, so they go at low priority and fill idle
# cores without starving the single transient run, which sets the job's length
PRIORITY_mc := nice -n 10

typical: $(VENV)/ready layout
	rm -rf build/typical
	mkdir -p build/typical
	status=0; $(MAKE) --no-print-directory -k -j $(words $(BENCHES)) $(TYPICAL_LOGS) || status=$$?; \
	for log in $(TYPICAL_LOGS); do if [ -f $$log ]; then cat $$log; else echo "no log $$log"; status=1; fi; done > build/typical.txt; \
	exit $$status
	cat build/typical.txt
	$(VENV)/bin/python scripts/typical_table.py $(BENCHES) $(OTHER_BENCHES) > build/typical.md
	cat build/typical.md

# a row that misses ends signoff sim with a non-zero status, so the status is logged and left to
# scripts/typical_table.py, which passes a missed row only where signoff/pending holds it open; the run
# folder is emptied first so that a bench that stops leaves no earlier table behind
build/typical/%.txt:
	rm -rf build/signoff/gurla.sim.$*
	$(PRIORITY_$*) signoff sim $(CONFIG) $* --corner tt > $@ 2>&1 || echo "signoff sim exited with status $$?" >> $@

# a bench of another configuration: gurla_ld.coil runs the coil bench of signoff/gurla_ld.toml
build/typical/gurla_ld.%.txt:
	rm -rf build/signoff/gurla_ld.sim.$*
	signoff sim signoff/gurla_ld.toml $* --corner tt > $@ 2>&1 || echo "signoff sim exited with status $$?" >> $@

build/typical/gurla_dg.%.txt:
	rm -rf build/signoff/gurla_dg.sim.$*
	signoff sim signoff/gurla_dg.toml $* --corner tt > $@ 2>&1 || echo "signoff sim exited with status $$?" >> $@

build/typical/gurla_diff.%.txt:
	rm -rf build/signoff/gurla_diff.sim.$*
	$(PRIORITY_$*) signoff sim signoff/gurla_diff.toml $* --corner tt > $@ 2>&1 || echo "signoff sim exited with status $$?" >> $@

# the coil tests compare the drawn coil with magic's figure, so the drawing comes first
test: $(VENV)/ready layout
	$(VENV)/bin/python -m pytest -q tests

# drawn core and coils, redrawn on every call so a patched script always takes effect
# the coils' model is built from their gds, so a missing model script stops the target here
# one blas thread, because the solved ladder's last digits follow the thread count
layout: $(VENV)/ready
	mkdir -p build/gds
	$(VENV)/bin/python layout/gurla_core.py build/gds/gurla_core.gds
	$(VENV)/bin/python layout/gurla_ld.py build/gds/gurla_ld.gds
	$(VENV)/bin/python layout/gurla_dg.py build/gds/gurla_dg.gds
	@test -f gurla/coil.py || { echo "gurla/coil.py is missing: the coils' model (build/coil) cannot be built" >&2; exit 1; }
	OPENBLAS_NUM_THREADS=1 $(VENV)/bin/python -m gurla.coil build --out build/coil build/gds/gurla_ld.gds build/gds/gurla_dg.gds

layout-png: layout
	$(VENV)/bin/python layout/picture.py build/gds/gurla_core.gds doc/layout.png
	$(VENV)/bin/python layout/picture.py build/gds/gurla_ld.gds doc/layout_ld.png
	$(VENV)/bin/python layout/picture.py build/gds/gurla_dg.gds doc/layout_dg.png

# the whole sign-off on every configuration, then the open items
signoff: $(VENV)/ready layout
	for config in signoff/*.toml; do case $$config in *.limits.toml) ;; *) signoff run $$config ;; esac; done

pending:
	@echo "open items (signoff/pending):"
	@test -f signoff/pending
	@awk '!/^#/ && NF { print; open = 1 } END { if (!open) print "none" }' signoff/pending

check: test signoff pending

# sensitivity runs kept outside ci, results in doc/side_runs.rst
side-runs: $(VENV)/ready
	$(VENV)/bin/python scripts/side_runs.py > doc/side_runs.rst

# the extracted core with the pre-layout gate allowance, results in doc/prelayout.rst
prelayout: $(VENV)/ready layout
	$(VENV)/bin/python scripts/prelayout.py > doc/prelayout.rst

# the differential amplifier's sp bench with each coil held at its tt model and m2, m3 at the single-ended
# size, results in doc/diff_side_runs.rst
diff-side-runs: $(VENV)/ready layout
	$(VENV)/bin/python scripts/diff_side_runs.py > doc/diff_side_runs.rst

# crossing corners kept outside ci, results in doc/crossings.rst
crossings: $(VENV)/ready
	$(VENV)/bin/python scripts/crossings.py > doc/crossings.rst

# the four corners of sign-off, and the commit that labels generated records, read once when make starts,
# so that a record written early in a recipe does not mark the later ones as dirty
CORNERS := tt,slow_cold,slow_hot,fast_cold
COMMIT := $(shell git describe --always --dirty)

# s-parameters of both modes on the extracted core, one touchstone file per corner and mode in build/touchstone
touchstone: $(VENV)/ready layout
	signoff sim $(CONFIG) sp --corner $(CORNERS) -j 3 --out build/signoff/datasheet-sp
	$(VENV)/bin/python scripts/touchstone.py build/signoff/datasheet-sp build/touchstone --run "signoff sim of the sp bench, commit $(COMMIT)"

# the row table comes from the values of a signoff run, which ROWS_RUN must name with its commit
ifneq ($(filter datasheet,$(MAKECMDGOALS)),)
ifeq ($(strip $(ROWS_RUN)),)
$(error make datasheet ROWS_RUN="..." must name the signoff runs and commit behind build/signoff/gurla*/spec/values.csv)
endif
endif

# plots in doc/datasheet, the coil's among them, and the row table in doc/datasheet_rows.rst
datasheet: touchstone coil-plot
	signoff sim $(CONFIG) noise --corner $(CORNERS) -j 3 --out build/signoff/datasheet-noise
	$(VENV)/bin/python scripts/datasheet.py plots --sp build/signoff/datasheet-sp --noise build/signoff/datasheet-noise --run "signoff sim of the sp and noise benches, commit $(COMMIT)"
	$(VENV)/bin/python scripts/datasheet.py rows --run "$(ROWS_RUN)"

# the drawn load coil's L and Q from its bench at the four corners, in doc/datasheet/coil.png
# q_ld is held at tt alone, and sim holds it at every corner asked for, so its miss at slow_hot
# is let pass here; a run that did not finish leaves no coil.raw, and the plot stops on that
coil-plot: $(VENV)/ready layout
	signoff sim signoff/gurla_ld.toml coil --corner $(CORNERS) -j 2 --out build/signoff/datasheet-coil || true
	$(VENV)/bin/python scripts/datasheet.py coil --coil build/signoff/datasheet-coil --run "signoff sim of the coil bench, commit $(COMMIT)"

# two-tone transients kept outside ci, about an hour, results in doc/linearity.rst and doc/datasheet/linearity.json
linearity: $(VENV)/ready layout
	$(VENV)/bin/python scripts/linearity.py simulate
	$(VENV)/bin/python scripts/linearity.py record --run "make linearity, commit $(COMMIT)"

clean:
	rm -rf build spec
