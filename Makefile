# caber-read build and checks

PYTHON ?= python3
PYTHON_EXE ?= python3
PDK_ROOT ?= /opt/pdk
FLOW_HOME ?= /opt/orfs/flow
# Magic's start-up file finds the kit's technology, and the flow script the flow, through the environment
export PDK_ROOT FLOW_HOME
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CHANNEL_OUT := build/signoff/caber_read.sim.channel
CHANNEL_RUN := $(CHANNEL_OUT)/spec/channel/tt/run.log
DATASHEET_RUN := build/datasheet
DATASHEET_CORNERS := tt,ss_cold,ff_hot,ss_cold_passives_low
DATASHEET_JOBS ?= 4

.PHONY: all rtl layout extracted layout-picture datasheet channel crossings idle-sense temperature temperature-model bank-model logic-bench lockstep python-packages model-tests signoff test clean

all: rtl

rtl: build/rtl/channel_host.vvp build/rtl/idle_host.vvp build/rtl/search_host.vvp build/rtl/supply_host.vvp build/rtl/caber_control.vvp build/rtl/logic_tb.vvp build/rtl/bank_read_host.vvp build/rtl/bank_sense_host.vvp

# one host, four sequences: reset held 5 us after the supply ramp, then the search and the
# channel's cells; P 200k after the search and again after 20 us of idle; the search alone;
# the search and one sense 3 us later, while the supply steps.
# The temperature run compiles a fourth with the code it restores.
HOST_channel := -P channel_host.RESET_HOLD=560
HOST_idle := -P channel_host.READS=3 -P channel_host.STEP_CELLS=0 -P channel_host.IDLE_CYCLES=2000
HOST_search := -P channel_host.READS=1
HOST_supply := -P channel_host.READS=2 -P channel_host.STEP_CELLS=0 -P channel_host.IDLE_CYCLES=300

build/rtl/%_host.vvp: benches/channel_host.sv rtl/caber_control.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall $(HOST_$*) -o $@ $^

# two columns restoring code 11, the search's code at tt: the self-referenced reads, then the senses
BANK_read := -P bank_host.READS=1
BANK_sense := -P bank_host.READS=0

build/rtl/bank_%_host.vvp: benches/bank_host.sv rtl/caber_control.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -P bank_host.TRIM_IN=11 $(BANK_$*) -o $@ $^

build/rtl/caber_control.vvp: rtl/caber_control.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $^

build/rtl/logic_tb.vvp: benches/logic_tb.sv rtl/caber_control.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $^

# self-checking logic bench and reset test, figures for signoff
logic-bench: build/rtl/logic_tb.vvp
	vvp -n $<

# the logic at one column, length 0 and selfref 0 against the single-channel logic that the
# transistor runs were made with, in lock-step and on the channel host's traces (about 3 minutes)
lockstep:
	bash benches/lockstep.sh

# whole channel at typical: power-up, the search, then P and AP of both banks
# A missed row does not stop this target; rows are judged by make test. The host prints a
# line as each sense ends, which is followed in the log while signoff runs.
channel:
	@$(MAKE) -s rtl layout extracted
	@echo "Simulating the whole channel at tt: the supply ramp, 5 us of reset, the start-up search,"
	@echo "then P and AP of both banks. This takes 15 to 25 minutes, with a line as each sense ends."
	@echo "The full ngspice log goes to $(CHANNEL_RUN)."
	@rm -rf $(CHANNEL_OUT)
	@signoff sim signoff/caber_read.toml channel --corner tt --samples 0 --out $(CHANNEL_OUT) \
		> build/channel.log 2>&1 & sim=$$!; \
	tail -F --pid=$$sim $(CHANNEL_RUN) 2>/dev/null | grep --line-buffered -E '^(reset released|sense [0-9]|ready: )'; \
	wait $$sim || true
	@$(PYTHON) benches/channel_table.py $(CHANNEL_RUN) || { tail -20 build/channel.log; exit 1; }

# block benches at the crossings of supply, temperature and the passives' corners, outside CI
crossings: rtl layout extracted
	bash records/crossings.sh

# P 200k after a short gap and after 20 us of idle, in four mismatch samples, outside CI
idle-sense: rtl layout extracted
	signoff sim records/caber_records.toml idle_sense --corner tt --samples 4 > build/idle_sense.txt 2>&1 || true
	grep -h "idle_sense" build/idle_sense.txt

# search at 0 C, that code restored at 70 C with the restore check, then both banks, outside CI
temperature: rtl layout extracted
	PYTHON="$(PYTHON)" bash records/temperature.sh

# block figures at 0 C and 70 C from the model bench, then the trim over a temperature ramp on
# the loop model, outside CI. A missed row of the model bench (signoff's exit 1) does not stop
# this target, but any other exit and missing or garbled block figures do.
DRIFT := build/temperature_model
temperature-model: layout extracted
	rm -rf $(DRIFT)
	mkdir -p $(DRIFT)
	@echo "Model bench at tt_cold and tt_hot (about 6 minutes), then the loop model (about 40 s)."
	@status=0; signoff sim records/caber_records.toml model --corner tt_cold,tt_hot --samples 0 -j 2 \
		--out $(DRIFT)/blocks > $(DRIFT)/blocks.txt 2>&1 || status=$$?; \
	if [ $$status -gt 1 ]; then tail -20 $(DRIFT)/blocks.txt; exit 1; fi
	$(PYTHON) -m model.drift $(DRIFT)/blocks/spec/model/tt_cold $(DRIFT)/blocks/spec/model/tt_hot \
		--commit "$$(git describe --always --dirty 2>/dev/null || echo unknown)" > $(DRIFT)/model_drift.txt \
		|| { tail -20 $(DRIFT)/blocks.txt; exit 1; }
	cp $(DRIFT)/model_drift.txt records/temperature/model_drift.txt
	cat records/temperature/model_drift.txt

# block figures and mismatch samples at tt, then 8 and 64 columns reading 10,000 cells of each
# bank on the loop model, outside CI. A missed row (signoff's exit 1) does not stop this target,
# but any other exit and a missing or garbled figure do.
BANK := build/bank_model
BANK_RUNS := loop:0 int1_ac:30 comparator:10 feedback_dc:10
bank-model: layout extracted
	rm -rf $(BANK)
	mkdir -p $(BANK)
	@echo "Loop bench and mismatch samples at tt on 2 cores (about 10 minutes), then the bank model (about 8)."
	@for run in $(BANK_RUNS); do \
		bench=$${run%%:*}; samples=$${run#*:}; status=0; \
		signoff sim signoff/caber_read.toml $$bench --corner tt --samples $$samples -j 2 \
			--out $(BANK)/$$bench > $(BANK)/$$bench.txt 2>&1 || status=$$?; \
		if [ $$status -gt 1 ]; then tail -20 $(BANK)/$$bench.txt; exit 1; fi; \
	done
	$(PYTHON) -m model.bank $(BANK)/loop/spec/loop/tt $(BANK)/int1_ac/spec/int1_ac \
		$(BANK)/comparator/spec/comparator $(BANK)/feedback_dc/spec/feedback_dc -j 2 \
		--commit "$$(git describe --always --dirty 2>/dev/null || echo unknown)" > $(BANK)/bank_model.txt
	mkdir -p records/bank
	cp $(BANK)/bank_model.txt records/bank/bank_model.txt
	cat records/bank/bank_model.txt

# drawn blocks, from the kit's device generators in Magic
DRAWN := caber_int2 caber_feedback caber_int1

layout: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/common.tcl
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $< < /dev/null > build/layout/$*.log 2>&1
	@test -s $@ || { tail -20 build/layout/$*.log; exit 1; }

# extracted netlists of the drawn blocks with parallel devices merged, which the channel's benches simulate
extracted: $(DRAWN:%=build/merged/%.spice)

build/merged/%.spice: build/layout/%.gds layout/merge_parallel.py
	mkdir -p build/merged
	signoff extract signoff/$*.toml $* > build/merged/$*.log 2>&1 || { cat build/merged/$*.log; exit 1; }
	$(PYTHON) layout/merge_parallel.py build/extracted/$*.spice $@

# pictures for the docs, committed with the script
layout-picture: layout
	for cell in $(DRAWN); do $(PYTHON_EXE) layout/picture.py build/layout/$$cell.gds doc/$${cell}_layout.png || exit 1; done

# model bench at the CI corners, then the datasheet's plots and the layout pictures
# signoff exits 1 on a missed row, which does not stop this target. Any other exit, or a
# corner's run with a file missing, does, and the old run is removed first so that no plot
# is drawn from it.
datasheet: layout extracted layout-picture
	rm -rf $(DATASHEET_RUN)
	@echo "Running the model bench at $(DATASHEET_CORNERS), about 6 minutes with 4 jobs."
	@status=0; signoff sim signoff/caber_read.toml model --corner $(DATASHEET_CORNERS) --samples 0 \
		-j $(DATASHEET_JOBS) --out $(DATASHEET_RUN) > build/datasheet.log 2>&1 || status=$$?; \
	if [ $$status -gt 1 ]; then tail -20 build/datasheet.log; exit 1; fi
	$(PYTHON) doc/plots.py $(DATASHEET_RUN) doc > build/datasheet_captions.txt || { tail -20 build/datasheet.log; exit 1; }
	@cat build/datasheet_captions.txt

python-packages:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

model-tests: python-packages
	$(PYTHON) -m pytest -q tests

# caber_read on all eight cores, and the small configurations one after another beside it: they
# take less time than caber_read's first wave of channel runs, and caber_read would leave a core
# idle once they end. Each writes a log of its own, and the logs are printed once every run has ended.
SIGNOFF_LOGS := build/signoff_logs
SIGNOFF_MAIN := signoff/caber_read.toml
SIGNOFF_MAIN_CORES ?= 8

signoff: rtl layout extracted
	@rm -rf $(SIGNOFF_LOGS)
	@mkdir -p $(SIGNOFF_LOGS)
	@run() { \
		name=$$(basename $$1 .toml); begin=$$(date +%s); \
		signoff run -j $$2 $$1 > $(SIGNOFF_LOGS)/$$name.log 2>&1; \
		echo $$? > $(SIGNOFF_LOGS)/$$name.status; \
		echo "== $$1 ended after $$(( $$(date +%s) - begin )) s: $$(tail -1 $(SIGNOFF_LOGS)/$$name.log)"; \
	}; \
	echo "== signoff run on $(CONFIGS) side by side, logs in $(SIGNOFF_LOGS)"; \
	$(if $(filter $(SIGNOFF_MAIN),$(CONFIGS)),run $(SIGNOFF_MAIN) $(SIGNOFF_MAIN_CORES) &) \
	( for config in $(filter-out $(SIGNOFF_MAIN),$(CONFIGS)); do run $$config 1; done ) & \
	wait; \
	failed=""; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "== signoff run $$config"; \
		cat $(SIGNOFF_LOGS)/$$name.log; \
		[ "$$(cat $(SIGNOFF_LOGS)/$$name.status 2>/dev/null)" = 0 ] || failed="$$failed $$config"; \
	done; \
	if [ -n "$$failed" ]; then echo "== signoff failed on$$failed"; exit 1; fi

test: rtl layout extracted model-tests signoff

clean:
	rm -rf build
