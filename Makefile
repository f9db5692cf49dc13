CELLS := vpp_bias vpp_divider vpp_comp vpp_vcoctl vpp_vco vpp_clkgen vpp_pump vpp_pump_wells
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEM := xschem -n -s -q -x --rcfile $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc --tcl 'set undo_type memory'
CONFIG ?= signoff/vpp.toml
CORNER ?= tt
PYTHON ?= python3

.PHONY: all netlists layout sim check signoff signoff-vpp signoff-pump test crossings compare clean

all: netlists

netlists: $(NETLISTS)

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/vpp_pump.merged.spice

build/layout/vpp_pump.gds build/layout/vpp_pump.flat.spice: layout/vpp_pump.tcl
	@mkdir -p $(@D)
	$(MAGIC) layout/vpp_pump.tcl < /dev/null

# the extraction that the generator's benches simulate, fingers merged
build/layout/vpp_pump.merged.spice: build/layout/vpp_pump.flat.spice layout/merge_fingers.py
	$(PYTHON) layout/merge_fingers.py $< $@

# xschem comments out the top cell's .subckt lines, which plain ngspice needs
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) -o $(CURDIR)/$(@D) -N $*.xschem.spice $<
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' $(@D)/$*.xschem.spice > $@.tmp
	grep -q '^\.subckt $* ' $@.tmp || { echo "no .subckt $* in the netlist of $<" >&2; rm -f $@.tmp; exit 1; }
	mv $@.tmp $@

# one bench at one corner, e.g. make sim BENCH=vco CORNER=ss
sim: netlists layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# the pump's configuration (its drawn core: DRC, LVS, extraction and the pump bench) runs on one core beside the
# generator's, so that its serial steps hide under the generator's run; -O keeps each configuration's report
# whole in the log. On 8 cores one ngspice run of the generator took 41 s alone, 50 s with six side by side and
# 58 s with eight (CPU seconds, regulation at ss and 500 uA), so above four cores the generator's benches take
# three quarters of them.
SIGNOFF_CORES ?= $(shell n=$$(nproc); echo $$(( n > 4 ? n * 3 / 4 : n )))

signoff: netlists layout
	$(MAKE) -j2 -O signoff-vpp signoff-pump

signoff-vpp:
	signoff run -j $(SIGNOFF_CORES) $(CONFIG)

signoff-pump:
	signoff run -j 1 signoff/vpp_pump.toml

# the crossings of the specification's ranges, outside CI
crossings: netlists layout
	signoff run crossings/vpp_crossings.toml

# the model against transistors from 10 uA to 2 mA at each corner, outside CI (make -j3 compare runs the
# corners side by side); the spread comes from the 8-sample rows of the last whole sign-off run, and the
# plots go to doc/
COMPARE := build/compare
compare: compare-tt compare-ss compare-ff
	$(PYTHON) -m vppmodel.compare $(COMPARE) --ci build/signoff/vpp/spec/values.csv --plots doc

compare-%: netlists layout
	rm -rf $(COMPARE)/model_$* $(COMPARE)/regulation_$*
	signoff sim $(CONFIG) model --corner $* -j 1 --out $(COMPARE)/model_$*
	@# a load past the pump's reach at the trip point has no limit cycle and its rows are not measured, so
	@# signoff's verdict is ignored here; compare reads every run's waveform and fails on a missing one
	-signoff sim $(CONFIG) regulation --corner $* --samples 0 --at iload=10e-6,200e-6,500e-6,1e-3,2e-3 \
	    -j 2 --out $(COMPARE)/regulation_$*

test:
	$(PYTHON) -m pytest -q tests

check: signoff
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
