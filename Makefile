# caber-read build and checks

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all rtl channel logic-bench model-tests signoff test clean

all: rtl

rtl: build/rtl/channel_host.vvp build/rtl/caber_control.vvp build/rtl/logic_tb.vvp

build/rtl/channel_host.vvp: benches/channel_host.sv rtl/caber_control.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $^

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
channel: rtl
	signoff sim signoff/caber_read.toml channel --corner tt --samples 0

model-tests:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

test: rtl model-tests signoff

clean:
	rm -rf build
