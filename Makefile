# atimon build, benches and tests

SIGNOFF ?= signoff
CONFIG := signoff/atimon.toml
KIT_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
export TMPDIR := /tmp
comma := ,
empty :=
space := $(empty) $(empty)

.PHONY: all logic kitcells layout refsweep tt corners crossings spread spread-bound area noise model slice plots check test clean

all: logic build/offset_bench.vvp build/model_search.vvp build/model_run.vvp

# LOGIC
logic: build/atimon_cal.vvp build/atimon_cal_gates.spice

# The offset bench runs its own searcher of X in the same Icarus run as the logic.
OFFSET_BENCH_SOURCES := benches/cosim/offset_bench_pins.sv benches/cosim/offset_search.sv \
    benches/cosim/atimon_cal_pins.sv rtl/atimon_cal.sv
build/offset_bench.vvp: $(OFFSET_BENCH_SOURCES)
	mkdir -p build
	iverilog -g2012 -s offset_bench_pins -o $@ $(OFFSET_BENCH_SOURCES)

# MODEL
# The block deck of the model bench searches X with the offset deck's searcher alone.
build/model_search.vvp: benches/cosim/offset_search.sv
	mkdir -p build
	iverilog -g2012 -s offset_search -o $@ $<

build/model_run.vvp: benches/model_run.sv $(wildcard model/*.sv) rtl/atimon_cal.sv
	mkdir -p build
	iverilog -g2012 -s atimon_model_run -o $@ $^

build/atimon_cal.vvp: rtl/atimon_cal.sv benches/cosim/atimon_cal_pins.sv
	mkdir -p build
	iverilog -g2012 -o $@ benches/cosim/atimon_cal_pins.sv rtl/atimon_cal.sv

build/atimon_cal_gates.json build/atimon_cal_gates_sim.v: rtl/atimon_cal.sv tools/synth.tcl
	mkdir -p build
	yosys -q -c tools/synth.tcl -l build/synth.log

build/atimon_cal_gates.spice: build/atimon_cal_gates.json tools/gates2spice.tcl
	tclsh tools/gates2spice.tcl $< $@

# KIT CELLS
# The committed list must equal the one built here, which signoff checks.
KITCELL_SOURCES := build/atimon_cal_gates.spice $(wildcard cells/*.spice) $(wildcard benches/*.sp)

logic: build/kitcells.toml

build/kitcells.toml: $(KITCELL_SOURCES) tools/kitcells.tcl
	tclsh tools/kitcells.tcl $@ $(KITCELL_SOURCES)

kitcells: build/kitcells.toml
	cp build/kitcells.toml signoff/include/kitcells.toml

# LAYOUT
# Each layout/CELL.tcl draws its cell from the kit's generators and writes build/gds/CELL.gds.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(patsubst layout/%.tcl,build/gds/%.gds,$(wildcard layout/*.tcl))

layout: $(LAYOUTS)

build/gds/%.gds: layout/%.tcl $(wildcard layout/lib/*.tcl)
	mkdir -p build/gds
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null > build/gds/$*.log 2>&1 || { tail -20 build/gds/$*.log; exit 1; }
	test -s $@ || { echo "layout: $< wrote no $@"; exit 1; }

# DESIGN RUNS
refsweep:
	tclsh tools/refsweep.tcl

tt: all layout
	$(SIGNOFF) sim $(CONFIG) monitor --corner tt --samples 0 -j 1 --at temp=27

# The whole monitor at the extreme corners (ss_cold at 1.4 V, ff_hot at
# 1.95 V) and at both ends of the temperature range, one ngspice thread
# per run, in a folder of its own so that the tt run of make tt stays.
CORNERS ?= ss_cold,ff_hot
TEMPS ?= 0,85
corners: all layout
	$(SIGNOFF) sim $(CONFIG) monitor --corner $(CORNERS) --samples 0 -j 4 --at temp=$(TEMPS) \
	    --out build/signoff/corners

# Each block's shortest bench once at every crossing of signoff/crossings.toml,
# and the whole monitor where the passives or the supply move the trip point.
# A missed row is recorded in the table, so the runs' own verdicts are not used.
CROSSINGS := ff_1v4_hot_rclow,ff_1v4_cold,ss_1v95_cold,ss_1v4_cold_rclow,ff_1v95_hot_rchigh,sf_1v4_cold,fs_1v4_cold_rchigh
TRIP_CROSSINGS := ff_1v4_hot_rclow,ss_1v4_cold_rclow,ff_1v95_hot_rchigh,fs_1v4_cold_rchigh
crossings: all layout
	rm -rf build/signoff/crossings
	for bench in decision trim refstart; do \
	    $(SIGNOFF) sim signoff/crossings.toml $$bench --corner $(CROSSINGS) --samples 0 -j 4 \
	        --out build/signoff/crossings/$$bench > build/signoff/crossings.$$bench.log 2>&1; \
	done
	-$(SIGNOFF) sim signoff/crossings.toml monitor --corner $(TRIP_CROSSINGS) --samples 0 -j 4 \
	    --out build/signoff/crossings/monitor > build/signoff/crossings.monitor.log 2>&1
	mkdir -p runs/crossings
	tclsh tools/crossings.tcl build/signoff/crossings runs/crossings/crossings.md $(subst $(comma),$(space),$(CROSSINGS))
	{ echo "command: make crossings"; date -u +"date: %Y-%m-%d %H:%M UTC"; \
	  echo "commit: $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- cells benches layout || echo ' with uncommitted changes')"; \
	  grep -h "^Not a sign-off" build/signoff/crossings.*.log | sort -u; } > runs/crossings/run.txt

# The whole monitor on SPREAD_SAMPLES mismatch samples at tt, ss_cold and
# ff_hot, each at its own temperature, at reltol=1e-4, and the contributors
# from each block's own runs at the same corner.
SPREAD_SAMPLES ?= 30
OFFSET_SAMPLES ?= 10
SPREAD_AT := tt:27 ss_cold:0 ff_hot:85
spread: all layout
	rm -rf build/signoff/spread
	mkdir -p build/signoff/spread runs/spread
	printf 'include = "signoff/atimon.toml"\n\n[spice]\noptions = "reltol=1e-4"\n' > build/spread.toml
	for point in $(SPREAD_AT); do \
	    corner=$${point%:*}; temp=$${point#*:}; \
	    for run in monitor:$(SPREAD_SAMPLES) refstart:$(SPREAD_SAMPLES) ratio:$(SPREAD_SAMPLES) offset:$(OFFSET_SAMPLES) trim:0; do \
	        bench=$${run%:*}; samples=$${run#*:}; \
	        $(SIGNOFF) sim build/spread.toml $$bench --corner $$corner --at temp=$$temp --samples $$samples -j 8 \
	            --out build/signoff/spread/$$corner/$$bench > build/signoff/spread/$$corner.$$bench.log 2>&1; \
	    done; \
	done
	tclsh tools/spread.tcl runs/spread/spread.md $(foreach corner,tt ss_cold ff_hot,build/signoff/spread/$(corner)/*)
	$(MAKE) --no-print-directory spread-bound
	{ echo "command: make spread SPREAD_SAMPLES=$(SPREAD_SAMPLES) OFFSET_SAMPLES=$(OFFSET_SAMPLES)"; \
	  date -u +"date: %Y-%m-%d %H:%M UTC"; \
	  echo "commit: $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- cells benches layout || echo ' with uncommitted changes')"; \
	  echo "options: reltol=1e-4"; echo "bound: crossings take the block runs of $(BOUND_LIKE)"; \
	  grep -h "^Not a sign-off" build/signoff/spread/*.log | sort -u; } > runs/spread/run.txt

# Trip bound at nominal devices: the rows' corners and temperatures, the 1.95 V
# wake at ss_cold (with ten mismatch samples), and the crossings that move the
# trip point, against the offset and ratio runs of the spread. A crossing takes
# the block runs of the corner named in BOUND_LIKE. A missed row leaves its
# figures for the table, so the runs' own verdicts are not used.
BOUND_LIKE := ff_1v4_hot_rclow=ff_hot ff_1v95_hot_rchigh=ff_hot ss_1v4_cold_rclow=ss_cold fs_1v4_cold_rchigh=ss_cold
BOUND_TRIPS := nominal_tt nominal wake wake_samples crossings
spread-bound:
	rm -rf build/signoff/spread/bound
	mkdir -p build/signoff/spread/bound runs/spread
	printf 'include = "signoff/crossings.toml"\n\n[spice]\noptions = "reltol=1e-4"\n' > build/spread_crossings.toml
	-$(SIGNOFF) sim build/spread.toml monitor --corner tt --at temp=27 --samples 0 -j 8 \
	    --out build/signoff/spread/bound/nominal_tt > build/signoff/spread/bound.nominal_tt.log 2>&1
	-$(SIGNOFF) sim build/spread.toml monitor --corner ss_cold,ff_hot --at temp=0,85 --samples 0 -j 8 \
	    --out build/signoff/spread/bound/nominal > build/signoff/spread/bound.nominal.log 2>&1
	-$(SIGNOFF) sim build/spread.toml monitor --corner ss_cold --at vdd=1.95 --at temp=0,85 --samples 0 -j 8 \
	    --out build/signoff/spread/bound/wake > build/signoff/spread/bound.wake.log 2>&1
	-$(SIGNOFF) sim build/spread.toml monitor --corner ss_cold --at vdd=1.95 --at temp=0 --samples 10 -j 8 \
	    --out build/signoff/spread/bound/wake_samples > build/signoff/spread/bound.wake_samples.log 2>&1
	-$(SIGNOFF) sim build/spread_crossings.toml monitor --corner $(TRIP_CROSSINGS) --samples 0 -j 8 \
	    --out build/signoff/spread/bound/crossings > build/signoff/spread/bound.crossings.log 2>&1
	tclsh tools/bound.tcl runs/spread/bound.md $(foreach run,$(BOUND_TRIPS),-trips build/signoff/spread/bound/$(run)) \
	    $(foreach corner,tt ss_cold ff_hot,-blocks build/signoff/spread/$(corner)/offset -blocks build/signoff/spread/$(corner)/ratio) \
	    $(foreach like,$(BOUND_LIKE),-like $(like))

# Device areas of every block, and the drawn area of the blocks not yet drawn
# estimated from the three drawn ones (their extracted areas from signoff run).
DRAWN_AREAS := strongarm=1389.4 srlatch=248.24 trimdac=10717
KIT_LEF := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef
area: logic
	tclsh tools/area.tcl -lef $(KIT_LEF) $(foreach cell,$(DRAWN_AREAS),-drawn $(cell)) \
	    ref3t scdiv phasegen atimon_cal_gates strongarm srlatch trimdac atimon -- cells/*.spice build/atimon_cal_gates.spice

# .noise of the reference at one corner against the closed form of tools/noise.tcl, from the
# operating point that the bench writes. ss and ff stand for the locked corners ss_cold and ff_hot.
CORNER ?= tt
NOISE_CORNER := $(or $(filter ss_cold ff_hot,$(CORNER)),$(if $(filter ss,$(CORNER)),ss_cold),$(if $(filter ff,$(CORNER)),ff_hot),$(filter tt,$(CORNER)))
noise: all
	@test -n "$(NOISE_CORNER)" || { echo "noise: CORNER must be tt, ss, ff, ss_cold or ff_hot"; exit 1; }
	rm -rf build/signoff/noise/$(NOISE_CORNER)
	$(SIGNOFF) sim $(CONFIG) refnoise --corner $(NOISE_CORNER) --schematic --samples 0 -j 1 --out build/signoff/noise/$(NOISE_CORNER)
	tclsh tools/noisetable.tcl build/signoff/noise/$(NOISE_CORNER)/spec/refnoise/*

# The model bench at one corner, then MODEL_DRAWS draws of the model from the
# block spreads of runs/spread at the same corner.
MODEL_DRAWS ?= 1000
model: all layout
	rm -rf build/signoff/model/$(CORNER)
	mkdir -p build/signoff/model runs/model/$(CORNER)
	-$(SIGNOFF) sim $(CONFIG) model --corner $(CORNER) --samples 0 -j 1 --out build/signoff/model/$(CORNER) \
	    | tee build/signoff/model/$(CORNER).log
	tclsh tools/model_spread.tcl build/signoff/model/$(CORNER)/spec/model/$(CORNER) runs/spread/spread.md \
	    $(CORNER) $(MODEL_DRAWS) runs/model/$(CORNER)/model.md
	{ echo "command: make model CORNER=$(CORNER) MODEL_DRAWS=$(MODEL_DRAWS)"; date -u +"date: %Y-%m-%d %H:%M UTC"; \
	  echo "commit: $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- cells benches layout model rtl tools || echo ' with uncommitted changes')"; \
	  echo "view: the draws are the real-number model; its nominal figures and the one monitor run come from the model bench at $(CORNER)"; \
	  grep -h "^Not a sign-off\|^row " build/signoff/model/$(CORNER).log; \
	  grep -h "^model " build/signoff/model/$(CORNER).log; } > runs/model/$(CORNER)/run.txt

slice: all layout
	$(SIGNOFF) sim $(CONFIG) slice --corner tt --samples 0 -j 1

PYTHON_EXE ?= python3
VALUES_CSV ?= build/signoff/atimon/spec/values.csv
MONITOR_CSV ?= $(firstword $(wildcard build/signoff/atimon.sim.monitor/spec/monitor/tt*/monitor.csv))

plots: layout
	for cell in strongarm srlatch trimdac; do \
	    $(PYTHON_EXE) tools/gds_png.py build/gds/$$cell.gds doc/plots/layout_$$cell.png 700 || exit 1; \
	done
	tclsh tools/plot.tcl refsweep runs/refsweep/refsweep.csv doc/plots/vref_temperature.png
	test -n "$(MONITOR_CSV)" || { echo "plots: run make tt first"; exit 1; }
	tclsh tools/plot.tcl monitor $(MONITOR_CSV) doc/plots/monitor_tt.png
	tclsh tools/plot.tcl startup $(MONITOR_CSV) doc/plots/startup_tt.png
	test -f $(VALUES_CSV) || { echo "plots: run make test first"; exit 1; }
	tclsh tools/plot.tcl trips $(VALUES_CSV) doc/plots/trip_temperature.png
	tclsh tools/plot.tcl distribution runs/model/tt/model.md doc/plots/model_distribution_tt.png

# TESTS
check: all
	verilator --lint-only -Wall rtl/atimon_cal.sv
	iverilog -g2012 -o build/atimon_cal_tb.vvp tests/logic/atimon_cal_tb.sv rtl/atimon_cal.sv
	vvp -n build/atimon_cal_tb.vvp
	iverilog -g2012 -DGATES -DFUNCTIONAL -DUNIT_DELAY=#1 -o build/atimon_cal_gates_tb.vvp tests/logic/atimon_cal_tb.sv \
	    build/atimon_cal_gates_sim.v $(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v
	vvp -n build/atimon_cal_gates_tb.vvp
	iverilog -g2012 -o build/offset_search_tb.vvp tests/logic/offset_search_tb.sv benches/cosim/offset_search.sv
	vvp -n build/offset_search_tb.vvp
	tclsh tests/monitor_test.tcl
	tclsh tests/biasstart_test.tcl
	tclsh tests/powerup_test.tcl
	tclsh tests/offset_test.tcl
	tclsh tests/spread_test.tcl
	tclsh tests/area_test.tcl
	tclsh tests/noise_test.tcl
	tclsh tests/logic_test.tcl
	tclsh tests/flow_test.tcl
	tclsh tests/model_test.tcl
	tclsh tests/bound_test.tcl

# Every configuration in signoff/ is run whole. The small ones run beside the
# whole-macro one, whose power run starts first and ends last.
OTHER_CONFIGS := $(filter-out $(CONFIG) %.limits.toml,$(wildcard signoff/*.toml))

test: check layout
	@echo "PENDING (signoff/pending):"
	@cat signoff/pending
	mkdir -p build/logs
	status=0; \
	for config in $(OTHER_CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    { $(SIGNOFF) run $$config > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.status; } & \
	done; \
	$(SIGNOFF) run $(CONFIG) || status=1; \
	wait; \
	for config in $(OTHER_CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    cat build/logs/$$name.log; \
	    test "$$(cat build/logs/$$name.status 2>/dev/null)" = 0 || { echo "test: signoff run $$config failed"; status=1; }; \
	done; \
	exit $$status

clean:
	rm -rf build
