# okesigma build

CELLS := bias ref dac_array dac_switch dac_driver level_shifter input int1 int2 int1_steer comparator
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3
export TMPDIR ?= /tmp

NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists rtl layout test signoff check clean plots crossings tone

all: netlists rtl layout

# netlist each leaf cell as a subcircuit
netlists: $(NETLISTS) build/bench/trim_neighbours.spice

# int1's neighbours for the trim bench of the int1 configuration, renamed so
# that signoff, which judges int1 there on its layout, keeps these copies
TRIM_NEIGHBOURS := bias input int1_steer int2 comparator
build/bench/trim_neighbours.spice: $(TRIM_NEIGHBOURS:%=build/xschem/%.spice)
	@mkdir -p build/bench
	sed -E 's/^\.subckt ([a-z0-9_]+)/.subckt trim_\1/' $^ > $@

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o build/xschem $<
	@grep -q '^\.subckt $*' $@ || { echo "netlist of $* is incomplete"; rm -f $@; exit 1; }

# draw int1 with the kit's Magic device generators (about a second)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
layout: build/layout/int1.gds build/layout/int1_sim.spice

build/layout/int1.gds: layout/int1.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/int1.tcl > build/layout/int1.log 2>&1 < /dev/null
	@grep '^int1:' build/layout/int1.log
	@test -s $@ || { echo "magic wrote no $@, see build/layout/int1.log"; exit 1; }

# The benches simulate int1's extraction with its parallel units merged and its
# shorted dummies dropped, which cuts its 214 MOS devices to 29.
build/layout/int1_sim.spice: build/layout/int1.gds python/okesigma/merge_netlist.py
	signoff extract -D int1_netlist= signoff/int1.toml int1
	$(PYTHON) python/okesigma/merge_netlist.py build/extracted/int1.spice $@

# compile the logic for d_cosim
rtl: build/rtl/okesigma_cosim.vvp

build/rtl/okesigma_cosim.vvp: rtl/okesigma_logic.sv rtl/okesigma_cosim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ rtl/okesigma_cosim.sv rtl/okesigma_logic.sv

test: all
	$(PYTHON) -m pytest -q tests

# sign off every configuration, each whole
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: all
	@status=0; for config in $(CONFIGS); do \
		echo "signoff: $$config"; \
		signoff run $$config || status=1; \
	done; exit $$status

check: test signoff

# each block's shortest bench and one calibration with its gain at the
# crossings of the specification's ranges; outside CI, results in doc/crossings.md
CROSSINGS := ff_hot_low,ss_fast_passives,ff_slow_passives,fast_passives_cold,slow_passives_hot
CROSSING_BENCHES := comparator skew ref_loop startup noise calibration
crossings: all
	signoff sim signoff/crossings/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) \
		--samples 0 --out build/crossings

# long transistor records at the three corners, outside CI; results in doc/tone.md
tone: all
	signoff sim signoff/tone/tone.toml tone_fine --corner tt --samples 0 --out build/tone_fine & fine=$$!; \
	signoff sim signoff/tone/tone.toml tone zero --corner tt,ss_cold,ff_hot --samples 0 --out build/tone; \
	status=$$?; wait $$fine || status=1; exit $$status

clean:
	rm -rf build

# datasheet plots; RUN is a modulator run folder of a sign-off
RUN ?= build/signoff/okesigma/spec/modulator/tt
PYTHON_EXE ?= python3
plots: build/layout/int1.gds
	$(PYTHON) doc/plot_spectrum.py doc/ideal_loop_spectrum.png
	$(PYTHON_EXE) doc/plot_layout.py build/layout/int1.gds doc/int1_layout.png
	$(PYTHON) doc/plot_modulator.py $(RUN)/modulator.txt doc/modulator_tt.png --vddd 1.2 \
		--label "whole circuit at tt (3.3 V, 1.2 V, 27 C), int1 extracted, CI run of 2026-12-22"
