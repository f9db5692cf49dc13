CELLS := vpp_bias vpp_divider vpp_comp vpp_vcoctl vpp_vco vpp_clkgen vpp_pump vpp_pump_wells
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEM := xschem -n -s -q -x --rcfile $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc --tcl 'set undo_type memory'
CONFIG ?= signoff/vpp.toml
CORNER ?= tt
PYTHON ?= python3

.PHONY: all netlists layout sim check signoff test crossings clean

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

signoff: netlists layout
	signoff run $(CONFIG)
	signoff run signoff/vpp_pump.toml

# the crossings of the specification's ranges, outside CI
crossings: netlists layout
	signoff run crossings/vpp_crossings.toml

test:
	$(PYTHON) -m pytest -q tests

check: netlists layout
	signoff run $(CONFIG)
	signoff run signoff/vpp_pump.toml
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
