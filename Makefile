# handoff-mirror

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG := signoff/mirror.toml
CELLS := bias_gen vi_amp set_res cascode_reg cascode_out leg_array leg_trim \
         level_shift gate_drive switch_decode std_ref slow_hold
NETLISTS := $(CELLS:%=build/xschem/%.spice)
SEQUENCER := build/rtl/sequencer.vvp
SIM := signoff sim $(CONFIG)

.PHONY: all netlists rtl typ corners mc plots test signoff layout pex model logic datasheet clean

all: netlists rtl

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
	$(SIM) whole --corner tt --at fs_frac=1.0 --at hirange=1,0

# every bench at the slow and fast corners
corners: all
	$(SIM) whole compliance vi_loop in_loop cal_loop out_loop startup handover trim legs cal_noise --corner ss_cold,ff_hot

# fixed-seed mismatch of the whole circuit at every corner
mc: all
	$(SIM) whole --corner tt,ss_cold,ff_hot

# hold-voltage plots of one seed at typical
PLOTS := build/signoff/plots
plots: all
	$(SIM) whole --corner tt --at fs_frac=1.0 --at hirange=1,0 --samples 2 --out $(PLOTS)/whole
	$(SIM) legs --corner tt --at hirange=1,0 --samples 2 --out $(PLOTS)/legs
	for range in 1 0; do \
	    python3 doc/plot_hold.py $(PLOTS)/whole/spec/whole/tt_fs_frac_1.0_hirange_$$range.0_sample_1/run.log \
	        $(PLOTS)/legs/spec/legs/tt_hirange_$${range}_sample_1/run.log doc/hold_range$$range.png \
	        --title "tt, 5.0 V, 27 C, RANGE = $$range, mismatch sample 1 of make plots; each bench draws its own mismatch"; \
	done

# measurement tests
test:
	python3 -m pytest -q tests

# full sign-off
signoff: all
	signoff run $(CONFIG)

layout pex model logic datasheet:
	@echo "make $@: not built yet (listed in signoff/pending)"
	@exit 1

clean:
	rm -rf build
