BENCH ?= response
CORNER ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
JOBS ?= $(shell nproc)

RTL := rtl/olpf_ctrl.sv
VVP := build/rtl/olpf_ctrl.vvp

.PHONY: all setup build sim response signoff test clean

all: build

# SET-UP
setup:
	bash scripts/setup.sh

# BUILD
build: $(VVP)

$(VVP): $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $(RTL)

# ONE BENCH AT ONE CORNER
sim: build
	signoff sim signoff/olpf.toml $(BENCH) --corner $(CORNER)

response: build
	signoff sim signoff/olpf.toml response --corner tt

# WHOLE SIGN-OFF
# Each configuration is run whole. The last line of each run is its verdict.
signoff: build
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config -j $(JOBS) | tee build/signoff-$$(basename $$config .toml).log || status=1; \
	  tail -n 1 build/signoff-$$(basename $$config .toml).log | grep -Eq '^SIGNOFF (PASS|OPEN)' || status=1; \
	done; exit $$status

# OWN TESTS
test: build
	bash tests/run.sh

clean:
	rm -rf build spec
