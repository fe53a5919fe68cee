PYTHON ?= python3
SIGNOFF ?= signoff
PDK_ROOT ?= /opt/pdk
CONFIG := signoff/leaf.toml
CORNERS := tt ss_cold ss_hot ff_cold ff_hot
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
OUTSIDE := signoff/outside/leaf_outside.toml
CROSSINGS := sf fs ff_hot_3v0 ss_cold_3v6 ss_cold_bcs ss_hot_bcs ff_cold_wcs ff_hot_wcs
CROSSING_BENCHES := bias switch stability function
DATASHEET_EXTRACTED := settle_fast settle_slow sfdr stability
DATASHEET_SCHEMATIC := settle_fast settle_slow
# cores for the runs outside CI that take many samples or corners (make offset300 JOBS=6)
JOBS ?= 2

.PHONY: setup main test pytest signoff tables rebuilt-tables switch bias crossings swsoa offset300 layout layout-png \
	model-records datasheet-runs datasheet datasheet-table input-load noise

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# whole circuit at the typical corner, the drawn core from its layout: the held error, in about a
# minute; make test runs every row at every corner
main: setup layout
	$(SIGNOFF) sim $(CONFIG) function --corner tt

test: setup pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# signoff exits non-zero on SIGNOFF FAIL and SIGNOFF ERROR
# The configurations run side by side, so that the drawn core's single-threaded DRC fills the cores
# that the long transients of the other leave idle; each log is printed whole once it ends.
# Each run takes SIGNOFF_JOBS jobs at once, more than the 8 cores, which they share (one thread per
# ngspice run). signoff splits them evenly between the planted faults, which run after the rows:
# with 15 each of signoff/leaf.toml's three faults gets 5, so bias_line_decoupling runs the wakeup
# bench at its five corners at once, where 8 gave each fault 2 and it took three rounds.
SIGNOFF_JOBS ?= 15
signoff: rebuilt-tables layout
	@echo "signoff/pending:"
	@cat signoff/pending
	@mkdir -p build/logs
	@for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		$(SIGNOFF) run -j $(SIGNOFF_JOBS) $$config > build/logs/$$name.log 2>&1 & echo $$! > build/logs/$$name.pid; \
	done; \
	status=0; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		wait $$(cat build/logs/$$name.pid) || status=1; \
		echo "signoff run $$config"; cat build/logs/$$name.log; \
	done; \
	exit $$status

tables:
	$(PYTHON) sizing/gmid.py

# amplifier core from the kit's PCells; the GDS stays in build/
layout: setup
	$(PYTHON) layout/leaf_amp.py build/gds/leaf_amp.gds

# picture of the drawn core for the datasheet
layout-png: layout
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout HOME=$(CURDIR)/build klayout -zz \
		-rd gds=build/gds/leaf_amp.gds -rd png=doc/leaf_amp_layout.png -r layout/render.py

# fresh tables for signoff to compare with the committed ones
rebuilt-tables:
	$(PYTHON) sizing/gmid.py build/tables

# block benches without a row, one corner after another
switch bias: layout
	@for corner in $(CORNERS); do $(SIGNOFF) sim $(CONFIG) $@ --corner $$corner || exit 1; done

# RUNS OUTSIDE CI
# Each records its figures in doc/, misses too. signoff sim also exits non-zero on a missed row, so
# its status is not used; the record fails where a bench printed an error or left no figures.

# shortest bench of each block at the corner crossings, one crossing after another
crossings: setup layout
	@mkdir -p build/crossings
	@for corner in $(CROSSINGS); do \
		echo "signoff sim $(OUTSIDE) $(CROSSING_BENCHES) --corner $$corner"; \
		$(SIGNOFF) sim $(OUTSIDE) $(CROSSING_BENCHES) --corner $$corner -j $(JOBS) --out build/crossings/$$corner \
			> build/crossings/$$corner.log 2>&1; \
		cat build/crossings/$$corner.log; \
	done
	$(PYTHON) -m leaf.crossings --folder build/crossings --output doc/crossings.rst --commit $$(git rev-parse --short HEAD) \
		--benches $(CROSSING_BENCHES) --corners $(CROSSINGS)

# the models' safe-operating-area warnings over a whole run at ff_cold
swsoa: setup
	@mkdir -p build
	$(SIGNOFF) sim $(OUTSIDE) swsoa --corner ff_cold --schematic -j 1 --out build/swsoa > build/swsoa.log 2>&1; \
		status=$$?; cat build/swsoa.log; \
		$(PYTHON) -m leaf.soa report --file build/swsoa/spec/swsoa/ff_cold/soa.csv --output doc/swsoa.rst \
			|| status=1; \
		exit $$status

# the offset bench on 300 mismatch samples, beside the 30 that CI runs
offset300: setup layout
	@mkdir -p build
	$(SIGNOFF) sim $(CONFIG) offset -j $(JOBS) --out build/offset30 > build/offset30.log 2>&1; cat build/offset30.log
	$(SIGNOFF) sim $(CONFIG) offset --samples 300 -j $(JOBS) --out build/offset300 > build/offset300.log 2>&1; \
		cat build/offset300.log
	$(PYTHON) -m leaf.mismatch --output doc/offset300.rst --commit $$(git rev-parse --short HEAD) \
		--run 30 build/offset30 build/offset30.log --run 300 build/offset300 build/offset300.log

# the load that VIN puts on its source: input capacitance in track and hold, and the held and fast
# settling errors against the source resistance, every block from its schematic
INPUT_CAP_CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot
INPUT_LOAD_CORNERS := tt,ss_hot
RSRC_FAST := 100,150,220,330,470,680,1k,2.2k,3.3k,4.7k,10k
RSRC_SLOW := 100,1k,2.2k,4.7k,10k,22k,33k,47k,100k
input-load: setup
	@mkdir -p build/input_load
	$(SIGNOFF) sim $(OUTSIDE) input_cap --corner $(INPUT_CAP_CORNERS) --schematic -j 2 --out build/input_load/cap \
		> build/input_load/cap.log 2>&1; cat build/input_load/cap.log
	$(SIGNOFF) sim $(OUTSIDE) function settle_fast --corner $(INPUT_LOAD_CORNERS) --at rsrc=$(RSRC_FAST) --schematic \
		-j 2 --out build/input_load/fast > build/input_load/fast.log 2>&1; cat build/input_load/fast.log
	$(SIGNOFF) sim $(OUTSIDE) function_slow --corner $(INPUT_LOAD_CORNERS) --at rsrc=$(RSRC_SLOW) --schematic \
		-j 2 --out build/input_load/slow > build/input_load/slow.log 2>&1; cat build/input_load/slow.log
	$(PYTHON) -m leaf.input_load --cap build/input_load/cap build/input_load/cap.log \
		--fast build/input_load/fast build/input_load/fast.log --slow build/input_load/slow build/input_load/slow.log \
		--cap-corners $(INPUT_CAP_CORNERS) --corners $(INPUT_LOAD_CORNERS) \
		--fast-values $(RSRC_FAST) --slow-values $(RSRC_SLOW) --commit "$$(git describe --always --dirty)" \
		--command "make input-load" \
		--command "signoff sim $(OUTSIDE) input_cap --corner $(INPUT_CAP_CORNERS) --schematic" \
		--command "signoff sim $(OUTSIDE) function settle_fast --corner $(INPUT_LOAD_CORNERS) --at rsrc=$(RSRC_FAST) --schematic" \
		--command "signoff sim $(OUTSIDE) function_slow --corner $(INPUT_LOAD_CORNERS) --at rsrc=$(RSRC_SLOW) --schematic" \
		--output doc/input_load.rst --datasheet-output doc/datasheet_input.rst

# the follower's output noise by device group, from .noise in track, every block from its schematic
NOISE_CORNERS := tt,ss_hot,ff_hot
noise: setup
	@mkdir -p build
	$(SIGNOFF) sim $(OUTSIDE) noise --corner $(NOISE_CORNERS) --schematic -j 2 --out build/noise > build/noise.log 2>&1; \
		cat build/noise.log
	$(PYTHON) -m leaf.noise --folder build/noise --log build/noise.log --corners $(NOISE_CORNERS) \
		--commit "$$(git describe --always --dirty)" \
		--command "signoff sim $(OUTSIDE) noise --corner $(NOISE_CORNERS) --schematic" \
		--output doc/noise.rst --datasheet-output doc/datasheet_noise.rst

# long records with the real-number model at tt: its figures from the model bench, and points of its
# curves against the sfdr bench at its two tones (13 and 63 cycles in 128 samples) at tt and at the
# corner of the sfdr row's least margin in the datasheet's table, and against its slow-range twin at tt
HIGH_TONE := 63
model-records: setup layout
	@mkdir -p build/records
	@commit=$$(git describe --always --dirty); \
	worst=$$($(PYTHON) -m leaf.spec_table --worst sfdr --table doc/datasheet_rows.rst) || exit 1; \
	corners=tt; [ "$$worst" = tt ] || corners=tt,$$worst; \
	echo "signoff sim $(CONFIG) model sfdr --corner $$corners"; \
	$(SIGNOFF) sim $(CONFIG) model sfdr --corner $$corners -j $(JOBS) --out build/records/tones \
		> build/records/tones.log 2>&1; cat build/records/tones.log; \
	echo "signoff sim $(CONFIG) sfdr --corner $$corners --at cycles=$(HIGH_TONE)"; \
	$(SIGNOFF) sim $(CONFIG) sfdr --corner $$corners --at cycles=$(HIGH_TONE) -j $(JOBS) --out build/records/high \
		> build/records/high.log 2>&1; cat build/records/high.log; \
	echo "signoff sim $(OUTSIDE) sfdr_slow --corner tt"; \
	$(SIGNOFF) sim $(OUTSIDE) sfdr_slow --corner tt -j 1 --out build/records/sfdr_slow \
		> build/records/sfdr_slow.log 2>&1; cat build/records/sfdr_slow.log; \
	checks=""; for corner in $$(echo $$corners | tr , ' '); do \
		model=build/records/tones/spec/model/$$corner; \
		checks="$$checks --check fast build/records/tones/spec/sfdr/$$corner $$model"; \
		checks="$$checks --check fast build/records/high/spec/sfdr/$${corner}_cycles_$(HIGH_TONE).0 $$model"; \
	done; \
	$(PYTHON) -m leaf.records --model-run build/records/tones/spec/model/tt $$checks \
		--check slow build/records/sfdr_slow/spec/sfdr_slow/tt build/records/tones/spec/model/tt \
		--folder build/records --output doc/model_records.rst --jobs $(JOBS) \
		--command "make model-records" --commit "$$commit"

# the runs that the datasheet's plots are drawn from, at tt: the drawn core from its extracted netlist,
# and the settling benches again on the schematic
datasheet-runs: layout
	@mkdir -p build/datasheet
	$(SIGNOFF) sim $(CONFIG) $(DATASHEET_EXTRACTED) --corner tt -j 2 --out build/datasheet/extracted \
		> build/datasheet/extracted.log 2>&1; cat build/datasheet/extracted.log
	$(SIGNOFF) sim $(CONFIG) $(DATASHEET_SCHEMATIC) --corner tt --schematic -j 2 --out build/datasheet/schematic \
		> build/datasheet/schematic.log 2>&1; cat build/datasheet/schematic.log
	$(PYTHON) -m leaf.datasheet --runs build/datasheet --check

# the datasheet's plots, from datasheet-runs, offset300 and the model's records in build/records;
# PLOTS="name ..." draws some of them
datasheet: setup
	$(PYTHON) -m leaf.datasheet --runs build/datasheet --offset300 build/offset300 --records build/records \
		--output doc $(if $(PLOTS),--plots $(PLOTS))

# the datasheet's tables of every row at every corner and of the model's figures, from a whole
# signoff run of signoff/leaf.toml (SIGNOFF_RUN names that run in the tables' headers)
SIGNOFF_OUT ?= build/signoff/leaf
SIGNOFF_RUN ?= signoff run signoff/leaf.toml
datasheet-table:
	$(PYTHON) -m leaf.spec_table --values $(SIGNOFF_OUT)/spec/values.csv --run "$(SIGNOFF_RUN)" \
		--output doc/datasheet_rows.rst --model-runs $(SIGNOFF_OUT)/spec/model --model-output doc/datasheet_model.rst

