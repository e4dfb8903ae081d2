# Karif receive front end

export PDK_ROOT ?= /opt/pdk
# the kit is fixed; a PDK left in the environment for another kit must not leak into xschem
export PDK := ihp-sg13g2

CELLS := rf_switch lna lo_limiter channel bias
NETLISTS := $(CELLS:%=build/spice/%.spice)
XSCHEM_DEPS := $(wildcard xschem/*.sch xschem/*.sym)

.PHONY: all netlists clean

all: netlists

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

clean:
	rm -rf build

# main job: the whole front end in a transient at the typical corner
.PHONY: rx_tran test
rx_tran: netlists
	signoff sim signoff/karif.toml rx_tran --corner typ

# measurement tests, then the whole sign-off
test: netlists
	python3 -m pytest -q
	signoff run signoff/karif.toml
