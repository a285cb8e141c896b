# caber-read build and checks

PYTHON ?= python3
PYTHON_EXE ?= python3
PDK_ROOT ?= /opt/pdk
FLOW_HOME ?= /opt/orfs/flow
# Magic's start-up file finds the kit's technology, and the flow script the flow, through the environment
export PDK_ROOT FLOW_HOME
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CHANNEL_RUN := build/signoff/caber_read.sim.channel/spec/channel/tt/run.log
DATASHEET_RUN := build/datasheet
DATASHEET_CORNERS := tt,ss_cold,ff_hot,ss_cold_passives_low
DATASHEET_JOBS ?= 4

.PHONY: all rtl layout extracted layout-picture datasheet channel crossings idle-sense temperature temperature-model logic-bench python-packages model-tests signoff test clean

all: rtl

rtl: build/rtl/channel_host.vvp build/rtl/power_up_host.vvp build/rtl/idle_host.vvp build/rtl/search_host.vvp build/rtl/caber_control.vvp build/rtl/logic_tb.vvp

# one host, four sequences: the channel's cells; reset held 5 us after the supply ramp,
# then the search and one sense; P 200k after the search and again after 20 us of idle;
# the search alone. The temperature run compiles a fifth with the code it restores.
HOST_channel :=
HOST_power_up := -P channel_host.RESET_HOLD=560 -P channel_host.READS=2
HOST_idle := -P channel_host.READS=3 -P channel_host.STEP_CELLS=0 -P channel_host.IDLE_CYCLES=2000
HOST_search := -P channel_host.READS=1

build/rtl/%_host.vvp: benches/channel_host.sv rtl/caber_control.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall $(HOST_$*) -o $@ $^

build/rtl/caber_control.vvp: rtl/caber_control.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $^

build/rtl/logic_tb.vvp: benches/logic_tb.sv rtl/caber_control.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $^

# self-checking logic bench and reset test, figures for signoff
logic-bench: build/rtl/logic_tb.vvp
	vvp -n $<

# whole channel at typical: the search, then P and AP of both banks
# A missed row does not stop this target; rows are judged by make test.
channel:
	@$(MAKE) -s rtl layout extracted
	@echo "Simulating the whole channel at tt: the start-up search, then P and AP of both banks."
	@echo "This takes about 7 minutes. The full ngspice log goes to $(CHANNEL_RUN)."
	@signoff sim signoff/caber_read.toml channel --corner tt --samples 0 > build/channel.log 2>&1 || true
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

signoff: rtl layout extracted
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

test: rtl layout extracted model-tests signoff

clean:
	rm -rf build
