BENCH ?= response
CORNER ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
JOBS ?= $(shell nproc)

RTL := rtl/olpf_ctrl.sv
VVP := build/rtl/olpf_ctrl.vvp

.PHONY: all setup build layout layout_plot sim response model_offset datasheet crossings logic flow signoff test clean

all: build

# SET-UP
setup:
	bash scripts/setup.sh

# BUILD
build: $(VVP)

$(VVP): $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $(RTL)

# LAYOUT
# Magic reads its script from the project root. Its input is closed, so that a script error ends
# the run instead of waiting at the prompt, and a run that writes no GDS fails.
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CORE_GDS := build/layout/olpf_core.gds

layout: $(CORE_GDS)

$(CORE_GDS): $(wildcard layout/*.tcl) cells/olpf_core.spice
	mkdir -p $(dir $@)
	rm -f $@
	$(MAGIC) layout/olpf_core.tcl < /dev/null > build/layout.log 2>&1 || { tail -n 20 build/layout.log; exit 1; }
	@test -s $@ || { tail -n 20 build/layout.log; echo "no GDS written"; exit 1; }

# LAYOUT PLOT
layout_plot: layout
	$${PYTHON_EXE:-python3} scripts/plot_layout.py $(CORE_GDS) doc/plots/olpf_core_layout.png \
	  --title "make layout, olpf_core at commit $$(git rev-parse --short HEAD)"

# ONE BENCH AT ONE CORNER
sim: build layout
	signoff sim signoff/olpf.toml $(BENCH) --corner $(CORNER)

response: build layout
	signoff sim signoff/olpf.toml response --corner tt --at vin_ofs=0

# MODEL OFFSET
# Thirty mismatch copies of the conveyor and the OTA add about two minutes, so the model bench in
# CI runs without them.
model_offset: build layout
	signoff sim signoff/olpf.toml model --corner tt --at offset_samples=30 --out build/model_offset

# DATASHEET
# Every plot and table of the datasheet is drawn from these runs, outside CI. The commit goes beside
# the runs first so that each plot names its sources. It reads -dirty when anything outside doc/
# differs from it, since the layout plot has already rewritten its PNG by then.
DATASHEET_CONFIG := sweeps/datasheet.toml
DATASHEET_RUNS ?= build/datasheet
DATASHEET_SIM := signoff sim $(DATASHEET_CONFIG) -j 3
comma := ,

# The command is kept beside its runs, since signoff empties the folder when it starts. signoff sim
# exits non-zero when a row misses, and the datasheet shows misses too (corner_accuracy away from
# tt, where the row does not apply), so its status is not used. The generator fails instead on any
# missing figure or curve and on any error line in a run's log.
define datasheet_sim
	-$(DATASHEET_SIM) $(2) --out $(DATASHEET_RUNS)/$(1)
	echo "$(DATASHEET_SIM) $(2)" > $(DATASHEET_RUNS)/$(1)/command
endef

datasheet: build layout layout_plot
	rm -rf $(DATASHEET_RUNS)
	mkdir -p $(DATASHEET_RUNS)
	{ git describe --always --abbrev=7 | tr -d '\n'; git diff --quiet HEAD -- . ':!doc' || printf -- -dirty; echo; } \
	  > $(DATASHEET_RUNS)/commit
	$(call datasheet_sim,ac,response psr --corner tt$(comma)slow$(comma)fast --at vin_ofs=0)
	$(call datasheet_sim,step,settle_step --corner tt$(comma)slow$(comma)fast --at vin_ofs=-0.05$(comma)0.05)
	$(call datasheet_sim,signal,settle_step_signal --corner tt)
	$(call datasheet_sim,step_mismatch,settle_step --corner tt --samples 10 --at vin_ofs=-0.05$(comma)0.05)
	$(call datasheet_sim,offset,offset --corner tt --samples 30)
	$(call datasheet_sim,tt,supply settle_clkstop --corner tt --samples 0)
	$(call datasheet_sim,model,model --corner tt$(comma)slow$(comma)fast)
	$(call datasheet_sim,trim,trim --corner tt$(comma)slow$(comma)fast)
	python3 scripts/datasheet.py draw $(DATASHEET_RUNS)

# CROSSINGS OF THE RANGES
# Each block's shortest bench at every crossing corner of sweeps/crossings.toml, outside CI, with
# the core extracted from its layout.
CROSSING_BENCHES := startup ccii_dc ccii_headroom ota_dc bank_ron vmid_loop response psr trim
CROSSING_CORNERS := slow_cold fast_hot_low_supply slow_fast_passives fast_slow_passives typical_hot_high_supply \
  slow_fast_cold fast_slow_cold fast_cold_low_supply

crossings: build layout
	mkdir -p build/crossings
	for bench in $(CROSSING_BENCHES); do for corner in $(CROSSING_CORNERS); do \
	  signoff sim sweeps/crossings.toml $$bench --corner $$corner --out build/crossings/$$bench.$$corner \
	    > build/crossings/$$bench.$$corner.log 2>&1; \
	  tail -n 2 build/crossings/$$bench.$$corner.log | head -n 1; \
	done; done

# LOGIC
logic: build
	signoff sim signoff/olpf.toml logic --corner tt

flow:
	bash flow/run.sh

# WHOLE SIGN-OFF
# Each configuration is run whole. Its last line is the verdict, and anything but PASS or OPEN
# (all that fails is on the pending list) fails the target.
signoff: build layout
	@status=0; for config in $(CONFIGS); do \
	  log=build/signoff-$$(basename $$config .toml).log; \
	  echo "== signoff run $$config"; \
	  signoff run $$config -j $(JOBS) 2>&1 | tee $$log; \
	  verdict=$$(tail -n 1 $$log); \
	  case "$$verdict" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) echo "$$config ended with '$$verdict'"; status=1 ;; esac; \
	done; exit $$status

# OWN TESTS
test: build
	bash tests/run.sh

clean:
	rm -rf build spec
