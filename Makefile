# handoff-mirror

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIG := signoff/mirror.toml
CELLS := bias_gen vi_amp set_res cascode_reg cascode_out ref_filter leg_array leg_trim \
         level_shift gate_drive switch_decode std_ref slow_hold out_alarm dref_clamp follower_store
NETLISTS := $(CELLS:%=build/xschem/%.spice)
SEQUENCER := build/rtl/sequencer.vvp
SIM := signoff sim $(CONFIG)

.PHONY: all deps netlists rtl typ corners mc mc-table crossings headroom plots modes-plots test signoff gds layout layout-plot pex model logic datasheet clean

all: netlists rtl gds

# schematics to SPICE
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o build/xschem -N $*.spice $<
	@test -s $@

xschem/leg_array.sch xschem/leg_array.sym: xschem/leg_array.py
	python3 xschem/leg_array.py

# sequencer for d_cosim
rtl: $(SEQUENCER)

$(SEQUENCER): rtl/sequencer.sv rtl/sequencer_cosim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ rtl/sequencer_cosim.sv rtl/sequencer.sv

# whole circuit at typical, both ranges, full scale, three mismatch seeds
typ: all
	$(SIM) whole --corner tt --at fs_frac=1.0 --at hirange=1,0 --at trk_inject_na=0

# every bench at the slow and fast corners
corners: all
	$(SIM) whole compliance vi_loop in_loop cal_loop out_loop outpath startup handover trim legs cal_noise droop powerdown follower --corner ss_cold,ff_hot

# ten fixed mismatch seeds at the worst corner of gain_high, gain_low and ripple in the last sign-off run,
# and the low range's ripple at ss_cold too, where the slow-mode join comes nearest its limit
# MC_SEED draws another set of ten; mc-table pools the sets found under build/mc.
MC_SAMPLES := 10
MC_SEED ?= 1
MC_OUT = build/mc/seed$(MC_SEED)
MC_GAIN_HIGH_CORNER := ff_hot
MC_GAIN_LOW_CORNER := ss_cold
MC_RIPPLE_HIGH_CORNER := ff_hot
MC_RIPPLE_LOW_CORNER := ff_hot
MC_RIPPLE_LOW_COLD_CORNER := ss_cold
MC_NOISE_PCT ?= 0
# trk_inject_na = 0 puts the follower-offset row on the same sample runs
MC_AT := --at trk_inject_na=0
mc: all
	@status=0; \
	$(SIM) whole --corner $(MC_GAIN_HIGH_CORNER) --samples $(MC_SAMPLES) --seed $(MC_SEED) $(MC_AT) --at hirange=1 --at fs_frac=0.9 --out $(MC_OUT)/gain_high || status=1; \
	$(SIM) whole --corner $(MC_GAIN_LOW_CORNER) --samples $(MC_SAMPLES) --seed $(MC_SEED) $(MC_AT) --at hirange=0 --at fs_frac=0.9 --out $(MC_OUT)/gain_low || status=1; \
	$(SIM) whole --corner $(MC_RIPPLE_HIGH_CORNER) --samples $(MC_SAMPLES) --seed $(MC_SEED) $(MC_AT) --at hirange=1 --at fs_frac=1.0 --out $(MC_OUT)/ripple_high || status=1; \
	$(SIM) whole --corner $(MC_RIPPLE_LOW_CORNER) --samples $(MC_SAMPLES) --seed $(MC_SEED) $(MC_AT) --at hirange=0 --at fs_frac=1.0 --out $(MC_OUT)/ripple_low || status=1; \
	$(SIM) whole --corner $(MC_RIPPLE_LOW_COLD_CORNER) --samples $(MC_SAMPLES) --seed $(MC_SEED) $(MC_AT) --at hirange=0 --at fs_frac=1.0 --out $(MC_OUT)/ripple_low_cold || status=1; \
	exit $$status

# every set of seeds under build/mc, per row, against half of each limit; MC_NOISE_PCT adds the noise estimate to the ripple
mc-table:
	@status=0; \
	for batch in gain_high gain_low ripple_high ripple_low ripple_low_cold; do \
	    row=$${batch%_cold}; \
	    echo "== $$batch"; \
	    sets=$$(for folder in build/mc/seed*/$$batch; do seed=$${folder#build/mc/seed}; echo "$${seed%%/*}=$$folder"; done); \
	    python3 doc/mc_table.py $$row $$sets --noise-pct $(MC_NOISE_PCT) || status=1; \
	    echo; \
	done; \
	exit $$status

# block benches at the crossings of process, supply, temperature and passives
CROSS_SIM := signoff sim signoff/crossings/crossings.toml
CROSS_BENCHES := vi_loop in_loop cal_loop out_loop outpath startup handover trim cal_noise droop alarm follower
crossings: all
	@status=0; \
	$(CROSS_SIM) $(CROSS_BENCHES) --corner ff_hot --at vdd=4.5 --out build/crossings/ff_hot_4v5 || status=1; \
	$(CROSS_SIM) $(CROSS_BENCHES) --corner ff_hot --at temp=-40 --out build/crossings/ff_cold_5v5 || status=1; \
	$(CROSS_SIM) $(CROSS_BENCHES) --corner ff_passive_high,ss_passive_low --out build/crossings/passives || status=1; \
	$(CROSS_SIM) outpath --corner tt --at vdd=5.5 --out build/crossings/tt_5v5_out0 || status=1; \
	$(CROSS_SIM) compliance --corner tt,ff_hot --at vdd=5.5 --out build/crossings/compliance_5v5 || status=1; \
	$(CROSS_SIM) whole --corner ss_passive_low,ff_passive_high --samples 0 --at fs_frac=1.2 --at hirange=1,0 --at trk_inject_na=0 \
	    --at wake=1 --at open_load=1 --out build/crossings/over_range || status=1; \
	exit $$status

# leg, switch and output cascode headroom at DC, from 1 % to 120 % of full scale
# The deck reads the legs' inner drain nodes, which only the schematic of leg_array names.
headroom: netlists
	$(CROSS_SIM) headroom -j 2 --schematic --corner tt,ss_cold,ff_hot,ss_passive_low,ff_passive_high \
	    --at fs_frac=0.01,0.5,0.9,1.0,1.1,1.2 --at hirange=1,0 --at out_drop=1.5,1.6 --out build/headroom

# hold-voltage plots of one seed at typical
PLOTS := build/signoff/plots
plots: all deps
	$(SIM) whole --corner tt --at fs_frac=1.0 --at hirange=1,0 --samples 2 --at trk_inject_na=0 --out $(PLOTS)/whole
	$(SIM) legs --corner tt --samples 2 --out $(PLOTS)/legs
	for range in 1 0; do \
	    python3 doc/plot_hold.py $(PLOTS)/whole/spec/whole/tt_fs_frac_1.0_hirange_$$range.0_trk_inject_na_0.0_sample_1/run.log \
	        $(PLOTS)/legs/spec/legs/tt_hirange_$${range}_sample_1/run.log doc/hold_range$$range.png \
	        --title "tt, 5.0 V, 27 C, RANGE = $$range, mismatch sample 1 of make plots; each bench draws its own mismatch"; \
	done

# datasheet curves of power-down, the open-load alarm and the gain over the input range, tt, nominal devices
# Each sim judges rows at temperatures and levels that those rows do not name, so its status is not used.
# Every plot script fails on a missing run, a missing figure or a garbled data file.
JOBS ?= 2
MODES := build/signoff/modes
MODES_SIM := signoff sim -j $(JOBS) $(CONFIG)
GAIN_LEVELS := 0.01,0.05,0.1,0.25,0.5,0.75,0.9,1.0,1.1,1.2
modes-plots: all deps
	-$(MODES_SIM) powerdown --corner tt --samples 0 --at temp=-40,27,85,125 --at hirange=1,0 --out $(MODES)/powerdown
	python3 doc/plot_powerdown.py $(MODES)/powerdown/spec/powerdown/*/ --output doc/powerdown_iq.png \
	    --title "powerdown bench, EN low, VIN = 1.2 V, CLK running, tt, 5.0 V, nominal devices, extracted leg_array"
	-$(MODES_SIM) alarm --corner tt --samples 0 --at open=1 --at write_data=1 --at hirange=1,0 --at fs_frac=0.05,1.0 \
	    --out $(MODES)/alarm
	python3 doc/plot_alarm.py $(MODES)/alarm/spec/alarm/*/ --output doc/alarm_open.png \
	    --title "alarm bench, 100 pF load open from 1 to 24 us, ALM before the sequencer's filter, tt, 5.0 V, 27 C, nominal devices"
	-$(MODES_SIM) whole --corner tt --samples 0 --at fs_frac=$(GAIN_LEVELS) --at hirange=1,0 --at wake=0 --at open_load=0 --at trk_inject_na=0 \
	    --out $(MODES)/whole
	python3 doc/plot_gain_input.py $(MODES)/whole/spec/whole/*/ --output doc/gain_input.png \
	    --title "whole bench, gain error over rotation 3, tt, 5.0 V, 27 C, nominal devices, extracted leg_array"

# Python packages of the scripts and tests
deps:
	python3 -m pip install -q --disable-pip-version-check -r requirements.txt

# measurement tests
test: deps
	python3 -m pytest -q tests

# full sign-off
signoff: all
	signoff run $(CONFIG)

# leg_array drawn by Magic; Magic's log goes to build/layout/draw.log
gds:
	@mkdir -p build/layout
	@rm -f build/layout/leg_array.gds
	@echo "drawing leg_array"
	@magic -dnull -noconsole -rcfile $(MAGICRC) layout/leg_array.tcl < /dev/null > build/layout/draw.log 2>&1 \
	    || { tail -20 build/layout/draw.log; exit 1; }
	@grep '^leg_array:' build/layout/draw.log
	@test -s build/layout/leg_array.gds

# DRC, LVS and the extracted row of leg_array
layout: netlists gds
	signoff run signoff/leg_array.toml

# picture of the drawn array
layout-plot: gds
	$${PYTHON_EXE:-python3} doc/plot_layout.py build/layout/leg_array.gds doc/leg_array.png

# extraction of leg_array, then the whole circuit at typical on it
pex: all
	signoff extract signoff/leg_array.toml leg_array
	$(SIM) whole --corner tt --at fs_frac=0.9 --at hirange=1,0 --at trk_inject_na=0 --out build/pex/whole

# sequencer bench, reset test and OpenROAD flow
logic: deps
	$(SIM) logic flow --corner tt --out build/sim/logic

# model parameters at three corners, its long records and the datasheet plots
# The model bench runs two decks at once, so it takes one core here. Both sims also judge rows at corners
# and ranges that those rows do not name, so their status is not used: records.py fails unless every
# corner and range has its fitted parameters and at least two mismatch samples of the legs bench.
MODEL := build/model
model: all deps
	-$(SIM) model -j 1 --corner tt,ss_cold,ff_hot --at hirange=1,0 --at compare=0 --out $(MODEL)/params
	-$(SIM) legs -j 2 --corner tt,ss_cold,ff_hot --at hirange=1,0 --out $(MODEL)/legs
	python3 model/records.py $(MODEL)/params $(MODEL)/legs $(MODEL)/records.json
	python3 model/plots.py $(MODEL)/records.json doc/model_gain.png doc/model_spectrum.png

# datasheet curves from the sign-off circuit at typical, the hold and layout pictures, and the model's plots
DATASHEET := build/datasheet
DATASHEET_JOBS := 2
DATASHEET_SIM := signoff sim -j $(DATASHEET_JOBS) $(CONFIG)
LOOPS := vi_loop in_loop cal_loop out_loop
# The row table comes from the values of a sign-off run, by default the last make signoff here.
DATASHEET_VALUES ?= build/signoff/mirror/spec/values.csv
DATASHEET_RUN ?= the last make signoff in this checkout
datasheet: all deps
	@test -s $(DATASHEET_VALUES) || { echo "datasheet: $(DATASHEET_VALUES) is missing; run make signoff first"; exit 1; }
	$(MAKE) model
	$(MAKE) plots layout-plot SIM="$(DATASHEET_SIM)"
	$(DATASHEET_SIM) out_sweep --corner tt --at vdd=4.5,5.5 --at hirange=1,0 --out $(DATASHEET)/out_sweep
	python3 doc/plot_output.py $(DATASHEET)/out_sweep/spec/out_sweep/*/ --output doc/output_current.png \
	    --title "out_sweep bench, OUT forced through 10 ohm, VIN = 1.0 V, tt, 27 C, nominal devices, extracted leg_array"
	$(DATASHEET_SIM) $(LOOPS) --corner tt --at hirange=1,0 --at write_data=1 --out $(DATASHEET)/loops
	for loop in $(LOOPS); do \
	    python3 doc/plot_loops.py $(DATASHEET)/loops/spec/$$loop/*/ --output doc/$$loop.png \
	        --title "$$loop bench, loop gain by Tian's method at four VIN levels, tt, 5.0 V, 27 C, nominal devices, extracted leg_array" \
	        || exit 1; \
	done
	$(DATASHEET_SIM) startup --corner tt,ss_cold,ff_hot --at ramp_us=1,1000 --at write_data=1 --out $(DATASHEET)/startup
	python3 doc/plot_startup.py $(DATASHEET)/startup/spec/startup/*/ --output doc/startup.png \
	    --title "startup bench, bias_gen with its receivers as VDD ramps from 0 V in 1 us and 1 ms, nominal devices"
	python3 doc/datasheet_rows.py $(DATASHEET_VALUES) doc/datasheet.md --run "$(DATASHEET_RUN)" \
	    --source "model=model against the whole circuit, extracted array" \
	    --source "logic=RTL in Icarus" --source "flow=routed sequencer layout"

clean:
	rm -rf build
