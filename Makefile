# BISQ build

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := bisq_negcell bisq_input bisq_shifter bisq_buffer bisq_bias bisq_capbank bisq_ctdamp
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists signoff test codestep crossings crossings-corners crossings-coupling clean

all: netlists

netlists: $(NETLISTS)

# xschem needs HOME/.xschem, and runs side by side only with the undo buffer in memory.
# It writes no parameters on a top-level .subckt line, so the negcell's weight default
# is added to its netlist.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' --tcl 'set top_is_subckt 1' \
		-o build/xschem -N $*.spice $<
	@test -s $@
	sed -i 's/^\.subckt bisq_negcell .*/& weight=1/' $@

signoff: netlists
	signoff run signoff/bisq.toml

test: signoff

# Q code step from 31 to 32 while receiving, a datasheet run
codestep: netlists
	signoff sim signoff/bisq.toml codestep --corner tt

# Crossing corners and the coil coupling sweep, outside CI
# Run it as make -k crossings, so that a missed row in one part does not stop the other.
crossings: crossings-corners crossings-coupling

crossings-corners: netlists
	signoff sim benches/crossings/bisq_crossings.toml ac headroom shifter --samples 0 --out build/crossings/corners

crossings-coupling: netlists
	signoff sim signoff/bisq.toml kick --corner tt,ff_hot,ff_cold --samples 0 --at coil_k=0,0.35,0.7 --out build/crossings/coupling

clean:
	rm -rf build
