# Karif receive front end

export PDK_ROOT ?= /opt/pdk
# the kit is fixed; a PDK left in the environment for another kit must not leak into xschem
export PDK := ihp-sg13g2

CELLS := rf_switch lna lo_limiter channel bias
NETLISTS := $(CELLS:%=build/spice/%.spice)
XSCHEM_DEPS := $(wildcard xschem/*.sch xschem/*.sym)

.PHONY: all netlists layout clean

all: netlists layout

netlists: $(NETLISTS)

# Every netlist depends on every schematic, because channel pulls in its subcells.
# xschem can exit 1 without a netlist when several start together, so each run
# keeps its undo buffer in memory and the rule checks that the file appeared.
build/spice/%.spice: xschem/%.sch $(XSCHEM_DEPS)
	@mkdir -p build/spice $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o build/spice -N $*.spice $< > build/spice/$*.log 2>&1
	@test -s $@ || { cat build/spice/$*.log; rm -f $@; exit 1; }

# The channel layout. Magic writes no EXTBlock over rppd, so a KLayout step adds it.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
layout: build/layout/channel.gds

build/layout/channel.gds: layout/channel.tcl layout/extblock.py
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/channel.tcl < /dev/null > build/layout/magic.log 2>&1 \
	  || { tail -20 build/layout/magic.log; exit 1; }
	@! grep -E "clash|no drop|no free drop" build/layout/magic.log
	@test -s $@ || { tail -20 build/layout/magic.log; exit 1; }
	python3 layout/extblock.py $@

clean:
	rm -rf build

# main job: the whole front end in a transient at the typical corner
.PHONY: rx_tran test
rx_tran: netlists
	signoff sim signoff/karif.toml rx_tran --corner typ

# measurement tests, then the whole sign-off
test: netlists layout
	python3 -m pytest -q
	signoff run signoff/channel.toml
	signoff run signoff/karif.toml
