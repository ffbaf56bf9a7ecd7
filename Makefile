# BISQ build

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
comma := ,
CELLS := bisq_negcell bisq_input bisq_shifter bisq_buffer bisq_bias bisq_tailbias bisq_capbank bisq_ctdamp
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CORE_CELLS := bisq_input bisq_shifter bisq_negcell bisq_capbank

.PHONY: all netlists layout extract layout-png model model-records fault-model pytest signoff test codestep FORCE \
	wiring-corners crossings crossings-corners crossings-coupling drift datasheet-runs datasheet-plots hold-window logic flow clean

all: netlists

netlists: $(NETLISTS) build/xschem/bisq_core.spice

# Side of each square MIM of the bank's fixed pair in um, drawn by the bank's script and
# written into the bank's netlist, for example make FIXED_MIM=13.5 netlists layout extract
FIXED_MIM := 13.3

# The size is kept in a file that changes only with it, so that a new size redraws and
# renetlists the bank.
build/fixed_mim: FORCE
	@mkdir -p build
	@echo '$(FIXED_MIM)' | cmp -s - $@ || echo '$(FIXED_MIM)' > $@

FORCE:

# xschem needs HOME/.xschem, and runs side by side only with the undo buffer in memory.
# It writes no parameters on a top-level .subckt line, so the negcell's weight default
# is added to its netlist.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' --tcl 'set top_is_subckt 1' \
		-o build/xschem -N $*.spice $<
	@test -s $@
	sed -i 's/^\.subckt bisq_negcell .*/& weight=1/' $@

# The bank's fixed pair takes its size from FIXED_MIM.
build/xschem/bisq_capbank.spice: xschem/bisq_capbank.sch build/fixed_mim
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' --tcl 'set top_is_subckt 1' \
		-o build/xschem -N bisq_capbank.spice $<
	@test -s $@
	sed -i -E 's/^(XC[12] .* )W=[0-9.]+ L=[0-9.]+ /\1W=$(FIXED_MIM) L=$(FIXED_MIM) /' $@
	@test $$(grep -cE '^XC[12] .* W=$(FIXED_MIM) L=$(FIXED_MIM) ' $@) -eq 2

# The drawn core is checked against one file that holds its leaf cells too.
build/xschem/bisq_core.spice: $(CORE_CELLS:%=build/xschem/%.spice) spice/bisq_core.spice
	cat $^ > $@

# The core is drawn by one Magic session that sources every block's script.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/bisq_core.mag

build/layout/bisq_core.mag: $(wildcard layout/*.tcl) build/fixed_mim
	@mkdir -p build/layout
	cd build/layout && FIXED_MIM=$(FIXED_MIM) magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/bisq_core.tcl </dev/null
	@test -s $@

# The extraction keeps the wiring resistance of the nets that carry the tank's current, and
# shorts it elsewhere, because the whole core with resistance made one ac run take over
# 15 minutes. Fingers that share every terminal are then merged into m copies of one finger,
# because some 660 separate fingers made transients more than ten times slower, and the kit
# scales its corner shift of threshold by an instance's own width.
TANK_NETS := tank_p tank_n 'xbank_plate_*' ls_p ls_n

extract: build/extracted/bisq_core_merged.spice

build/extracted/bisq_core.spice: build/layout/bisq_core.mag build/xschem/bisq_core.spice flow/bisq_core_extract.toml
	signoff extract flow/bisq_core_extract.toml bisq_core

build/extracted/bisq_core_reduced.spice: build/extracted/bisq_core.spice flow/reduce_wiring.py
	python3 flow/reduce_wiring.py $< $@ $(TANK_NETS)

build/extracted/bisq_core_merged.spice: build/extracted/bisq_core_reduced.spice flow/merge_fingers.py
	python3 flow/merge_fingers.py $< $@

# The core extracted in Magic's high and low resistance styles, each simulated at the corner
# that uses those resistances, beside the typical style and the sign-off's own extraction at
# the same corners, because the sign-off simulates one extraction at every corner. It gates
# nothing: signoff sim's verdict on a row is ignored (-), and the table, which fails on a
# figure that a run did not print, is written to build/wiring_corners/table.md.
WIRING := build/wiring_corners
WIRING_STYLES := typical hrhc lrlc
style_typical := ngspice()
style_hrhc := ngspice(hrhc)
style_lrlc := ngspice(lrlc)

wiring-corners: netlists extract $(WIRING_STYLES:%=$(WIRING)/%.toml) $(WIRING_STYLES:%=$(WIRING)/%/tank_resistance.txt)
	python3 benches/tank_resistance.py build/extracted/bisq_core_reduced.spice > $(WIRING)/signoff_tank_resistance.txt
	rm -rf $(WIRING)/sim
	-signoff sim signoff/bisq.toml ac noise --corner ss_hot,ff_hot --samples 0 -j 2 --out $(WIRING)/sim/signoff
	-signoff sim $(WIRING)/typical.toml ac noise --corner ss_hot,ff_hot --samples 0 -j 2 --out $(WIRING)/sim/typical
	-signoff sim $(WIRING)/hrhc.toml ac noise --corner ss_hot --samples 0 -j 2 --out $(WIRING)/sim/hrhc
	-signoff sim $(WIRING)/lrlc.toml ac noise --corner ff_hot --samples 0 -j 2 --out $(WIRING)/sim/lrlc
	python3 flow/wiring_corners.py table --out $(WIRING)/table.md \
		$(foreach run,signoff typical hrhc,--column $(run):$(WIRING)/sim/$(run):ss_hot) \
		$(foreach run,signoff typical lrlc,--column $(run):$(WIRING)/sim/$(run):ff_hot) \
		--wiring signoff:$(WIRING)/signoff_tank_resistance.txt \
		$(foreach style,$(WIRING_STYLES),--wiring $(style):$(WIRING)/$(style)/tank_resistance.txt)

.SECONDARY: $(foreach style,$(WIRING_STYLES),$(addprefix $(WIRING)/$(style)/,bisq_core.spice \
	bisq_core_reduced.spice bisq_core_merged.spice))

$(WIRING)/%/bisq_core.spice: build/layout/bisq_core.mag build/extracted/bisq_core.spice flow/wiring_corners.py
	@mkdir -p $(@D)
	python3 flow/wiring_corners.py extract --gds build/layout/bisq_core.gds --cell bisq_core --style '$(style_$*)' \
		--reference build/extracted/bisq_core.spice --rcfile $(MAGICRC) --keep $(TANK_NETS) --work $(@D) --out $@

$(WIRING)/%/bisq_core_reduced.spice: $(WIRING)/%/bisq_core.spice flow/reduce_wiring.py
	python3 flow/reduce_wiring.py $< $@ $(TANK_NETS)

$(WIRING)/%/bisq_core_merged.spice: $(WIRING)/%/bisq_core_reduced.spice flow/merge_fingers.py
	python3 flow/merge_fingers.py $< $@

$(WIRING)/%/tank_resistance.txt: $(WIRING)/%/bisq_core_reduced.spice benches/tank_resistance.py
	python3 benches/tank_resistance.py $< > $@

$(WIRING)/%.toml: $(WIRING)/%/bisq_core_merged.spice signoff/bisq.toml flow/wiring_corners.py
	python3 flow/wiring_corners.py config --config signoff/bisq.toml --cell bisq_core --netlist $< --out $@

# Picture of the drawn core for the datasheet, committed as doc/bisq_core_layout.png
layout-png: build/layout/bisq_core.mag
	klayout -zz -r layout/plot_core.py -rd gds=build/layout/bisq_core.gds \
		-rd lyp=$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp -rd png=doc/bisq_core_layout.png

# Verilog-A model, compiled for ngspice's OSDI
model: build/model/bisq.osdi

build/model/bisq.osdi: model/bisq.va
	@mkdir -p build/model
	openvaf $< -o $@
	@test -s $@

# Records too long for CI, from the model fitted by the model bench at each corner
# Run it as make model-records RECORD_CORNERS=tt,ff_hot for more corners. Every corner
# gets its records, failures included, in build/model/records.
RECORD_CORNERS := tt

model-records: netlists extract model
	status=0; \
	signoff sim signoff/bisq.toml model --corner $(RECORD_CORNERS) --samples 0 --out build/model/bench -j 2 || status=1; \
	python3 model/records.py build/model/records \
		$(foreach corner,$(subst $(comma), ,$(RECORD_CORNERS)),build/model/bench/spec/model/$(corner)/model_parameters.json) || status=1; \
	exit $$status

# The second planted circuit fault in a scratch copy, with the model's figures beside the ac rows
FAULT_MODEL := tests/faults/halved_array_tails.patch
FAULT_CORNERS := tt,ff_hot

fault-model: netlists layout extract model
	rm -rf build/fault_model
	mkdir -p build/fault_model/copy/build
	tar -c --exclude=./build --exclude=./scratch --exclude=./.git . | tar -x -C build/fault_model/copy
	cp -a build/xschem build/layout build/extracted build/model build/fault_model/copy/build/
	cd build/fault_model/copy && patch -p1 < $(FAULT_MODEL) && $(MAKE) netlists && \
		signoff sim signoff/bisq.toml ac model --corner $(FAULT_CORNERS) --samples 0 --out ../sim -j 2

# Both configurations run whole, the drawn core's first, even when the other fails
signoff: netlists layout extract model
	status=0; \
	signoff run signoff/bisq_core.toml || status=1; \
	signoff run signoff/bisq.toml || status=1; \
	exit $$status

pytest: model
	python3 -m pytest -q tests

test: pytest signoff

# Q code step from 31 to 32 while receiving, a datasheet run
codestep: netlists extract
	signoff sim signoff/bisq.toml codestep --corner tt

# Crossing corners and the coil coupling sweep, outside CI
# Run it as make -k crossings, so that a missed row in one part does not stop the other.
crossings: crossings-corners crossings-coupling

crossings-corners: netlists extract
	signoff sim benches/crossings/bisq_crossings.toml ac headroom shifter --samples 0 -j 2 --out build/crossings/corners

crossings-coupling: netlists extract
	signoff sim signoff/bisq.toml kick --corner tt,ff_hot,ff_cold --samples 0 --at coil_k=0,0.35,0.7 -j 3 --out build/crossings/coupling

# Codes trimmed at 27 C and 1.8 V, held at the edges of the hold window, at every corner
drift: netlists extract
	signoff sim signoff/bisq.toml drift --corner tt,ss_hot,ss_cold,ff_hot,ff_cold --samples 0 -j 2 --out build/drift

# Datasheet curves, outside CI
# The runs write their curves into build/datasheet, and doc/plots.py draws them into doc/datasheet_*.png.
DATASHEET := benches/datasheet/bisq_datasheet.toml

datasheet-runs: netlists extract
	signoff sim $(DATASHEET) gain noise fcode --corner tt,ss_hot,ss_cold,ff_hot,ff_cold \
		--samples 0 -j 2 --out build/datasheet/corners
	signoff sim $(DATASHEET) qcode compression codestep --corner tt \
		--samples 0 -j 2 --out build/datasheet/typical

# How far a trim made at 27 C and 1.8 V holds every ac row, at each process, for the datasheet.
# ss_cold and ff_cold trim and hold exactly as ss_hot and ff_hot do, so they are left out.
hold-window: netlists extract
	signoff sim $(DATASHEET) hold --corner tt,ss_hot,ff_hot --samples 0 -j 3 --out build/datasheet/hold

# matplotlib serves these plots alone, so it is installed here and not by CI
datasheet-plots:
	python3 -c "import matplotlib" 2>/dev/null || python3 -m pip install matplotlib
	python3 doc/plots.py --runs build/datasheet --out doc

# Code register testbenches in Icarus
logic:
	benches/logic/run.sh

# Code register through the stock OpenROAD flow, into build/flow
flow:
	flow/bisq_ctrl/run.sh build/flow/bisq_ctrl
	python3 flow/flow_figures.py build/flow/bisq_ctrl

clean:
	rm -rf build
