# jewel-drive: typical benches, tests and long runs

PYTHON ?= python3
CONFIG := signoff/jewel_drive.toml
ARRAY_CONFIG := signoff/jd_array.toml
LONG := runs/long.toml
BENCHES := sparam p1db classj quiescent function toggle startup predrv_loop stab_loop model_ss
TYPICAL := build/typical
CORNERS := tt,ss_hot,ss_cold,ff_cold

.PHONY: all deps typical test pytest layout signoff pending tables mismatch300 mismatch100 ground_sweep toggle_full records datasheet runs

all: typical

deps: build/.deps

build/.deps: requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	mkdir -p build && touch $@

# every bench at the typical corner, then the table of rows
# A missed row still fails the target, after the table is printed.
typical: deps layout
	signoff sim $(CONFIG) $(BENCHES) --corner tt --samples 0 --out $(TYPICAL); \
	status=$$?; cat $(TYPICAL)/spec/table.md; exit $$status

test: deps pytest pending signoff

pytest:
	$(PYTHON) -m pytest -q tests

# jd_array from the kit's device generators, into build/layout/jd_array.gds
# Every signoff command on either configuration reads it.
layout: deps
	$(PYTHON) layout/jd_array.py

signoff: layout
	signoff run $(CONFIG)
	signoff run $(ARRAY_CONFIG)

pending:
	@echo "signoff/pending (open items, still run and printed):"
	@cat signoff/pending

include mk/tables.mk
include mk/crossings.mk
include mk/loadpull.mk

# long runs, recorded under runs/
runs: mismatch300 mismatch100 ground_sweep loadpull toggle_full records

# the step under mismatch where it lies closest to its window: ss_hot, 2.1 GHz
mismatch100: deps layout
	mkdir -p build
	signoff sim $(CONFIG) sparam --corner ss_hot --samples 100 -j 4 --out build/runs/mismatch100 > build/runs-mismatch100.log 2>&1; echo "signoff sim exit status $$?" >> build/runs-mismatch100.log
	rm -rf runs/mismatch100
	mkdir -p runs/mismatch100
	cp build/runs-mismatch100.log runs/mismatch100/sim.log
	cp build/runs/mismatch100/spec/table.md build/runs/mismatch100/spec/values.csv runs/mismatch100/
	$(PYTHON) tools/mismatch_edges.py build/runs/mismatch100 ss_hot > runs/mismatch100/edges.md
	cat runs/mismatch100/edges.md

mismatch300: deps layout
	mkdir -p build
	signoff sim $(CONFIG) sparam --corner tt --samples 300 -j 8 --out build/runs/mismatch300 > build/runs-mismatch300.log 2>&1; echo "signoff sim exit status $$?" >> build/runs-mismatch300.log
	mkdir -p runs/mismatch300
	cp build/runs-mismatch300.log runs/mismatch300/sim.log
	cp build/runs/mismatch300/spec/table.md runs/mismatch300/table.md

# every inductance of the package scaled together, then the paddle's via
# array alone, the on-die route to the second edge's VSSO bonds alone, the
# pre-driver at its mean current at OP1dB, and both loops on the scaled
# package, at every corner
ground_sweep: deps layout
	mkdir -p build
	signoff sim $(CONFIG) sparam --corner $(CORNERS) --samples 0 --at pkg=0.5,1,1.5,2 -j 8 --out build/runs/ground_sweep > build/runs-ground_sweep.log 2>&1; echo "signoff sim exit status $$?" >> build/runs-ground_sweep.log
	signoff sim $(CONFIG) sparam --corner $(CORNERS) --samples 0 --at via=15p,60p,100p -j 8 --out build/runs/via_sweep > build/runs-via_sweep.log 2>&1; echo "signoff sim exit status $$?" >> build/runs-via_sweep.log
	signoff sim $(CONFIG) sparam --corner $(CORNERS) --samples 0 --at route=0.1n,0.7n -j 8 --out build/runs/route_sweep > build/runs-route_sweep.log 2>&1; echo "signoff sim exit status $$?" >> build/runs-route_sweep.log
	signoff sim $(CONFIG) sparam --corner $(CORNERS) --samples 0 --at pkg=1,2 --at ipraise=140u -j 8 --out build/runs/predrv_raised > build/runs-predrv_raised.log 2>&1; echo "signoff sim exit status $$?" >> build/runs-predrv_raised.log
	signoff sim $(CONFIG) predrv_loop stab_loop --corner $(CORNERS) --samples 0 --at pkg=0.5,2 -j 8 --out build/runs/loop_sweep > build/runs-loop_sweep.log 2>&1; echo "signoff sim exit status $$?" >> build/runs-loop_sweep.log
	rm -rf runs/ground_sweep
	mkdir -p runs/ground_sweep
	cp build/runs-ground_sweep.log runs/ground_sweep/sim.log
	cp build/runs-via_sweep.log runs/ground_sweep/via_sim.log
	cp build/runs-route_sweep.log runs/ground_sweep/route_sim.log
	cp build/runs-predrv_raised.log runs/ground_sweep/predrv_raised_sim.log
	cp build/runs-loop_sweep.log runs/ground_sweep/loop_sim.log
	cp build/runs/ground_sweep/spec/table.md build/runs/ground_sweep/spec/values.csv runs/ground_sweep/

toggle_full: deps layout
	mkdir -p build
	signoff sim $(LONG) toggle_full --corner ff_cold,ss_cold -j 2 --out build/runs/toggle_full > build/runs-toggle_full.log 2>&1; echo "signoff sim exit status $$?" >> build/runs-toggle_full.log
	rm -rf runs/toggle_full
	mkdir -p runs/toggle_full
	cp build/runs-toggle_full.log runs/toggle_full/sim.log
	for corner in ff_cold ss_cold; do \
		cp build/runs/toggle_full/spec/toggle_full/$$corner/post.log runs/toggle_full/$$corner-post.log || exit 1; \
	done

# the model at every corner: AM-AM, AM-PM, IMD3 against output power per tone,
# and the small-signal cascade, each beside its own transistor run (whole=1
# runs the whole driver at every corner, where signoff runs it at tt alone)
RECORD_FILES := model_curve.csv whole_curve.csv model_imd3.csv model_sparam_hi.csv model_sparam_lo.csv model.json

records: deps layout
	mkdir -p build
	signoff sim $(CONFIG) model -j 2 --corner tt,ss_hot,ss_cold,ff_cold --at whole=1 --out build/runs/records > build/runs-records.log 2>&1; echo "signoff sim exit status $$?" >> build/runs-records.log
	for corner in tt ss_hot ss_cold ff_cold; do \
		mkdir -p runs/records/$$corner; \
		for file in $(RECORD_FILES); do cp build/runs/records/spec/model/$${corner}_whole_1.0/$$file runs/records/$$corner/ || exit 1; done; \
	done
	cp build/runs-records.log runs/records/sim.log
	cp build/runs/records/spec/table.md runs/records/table.md

# datasheet and its plots from the last signoff run of both configurations
# and the records under runs/ (make test first)
datasheet: deps
	$(PYTHON) tools/datasheet_plots.py build/signoff/jewel_drive doc
	$(PYTHON) tools/datasheet.py build/signoff/jewel_drive build/signoff/jd_array doc/datasheet.md
