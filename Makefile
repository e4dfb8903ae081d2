# Karif receive front end

export PDK_ROOT ?= /opt/pdk
# the kit is fixed; a PDK left in the environment for another kit must not leak into xschem
export PDK := ihp-sg13g2

CELLS := rf_switch lna lo_limiter channel bias
NETLISTS := $(CELLS:%=build/spice/%.spice) build/spice/test_control.spice
XSCHEM_DEPS := $(wildcard xschem/*.sch xschem/*.sym)
FLOW_HOME ?= /opt/orfs/flow
STDCELL_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.PHONY: all netlists layout extract clean

all: netlists layout extract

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

# test_control through the flow's own synthesis, then as a subcircuit of the kit's cell views.
# yosys-abc can hang unless TMPDIR is /tmp.
SYNTH_DIR := build/synth
build/spice/test_control.spice: rtl/test_control.sv flow/config.mk flow/test_control.sdc karif/gates.py
	@rm -rf $(SYNTH_DIR) && mkdir -p $(SYNTH_DIR) build/spice
	TMPDIR=/tmp $(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/config.mk \
	  WORK_HOME=$(CURDIR)/$(SYNTH_DIR) synth > $(SYNTH_DIR)/synth.log 2>&1 \
	  || { tail -20 $(SYNTH_DIR)/synth.log; exit 1; }
	python3 -m karif.gates $(SYNTH_DIR)/results/ihp-sg13g2/test_control/base/1_2_yosys.v \
	  $(STDCELL_SPICE) $@ --ports "TEST SETTLE CLK RST_N en_rx=EN_RX en_test=EN_TEST settle=SETTLE_OUT"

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

# Magic's extraction has one device per finger, which makes a whole-front-end transient several
# times slower, so the decks simulate it with parallel fingers merged back into kit devices.
extract: build/extracted/channel_merged.spice

build/extracted/channel_merged.spice: build/layout/channel.gds build/spice/channel.spice layout/merge_fingers.py
	signoff extract signoff/channel.toml channel
	python3 layout/merge_fingers.py build/extracted/channel.spice $@

clean:
	rm -rf build

# main job: one transient of the whole front end at the typical corner, without the mismatch
# samples of irr_mismatch, which make test runs
.PHONY: rx_tran test
rx_tran: netlists extract
	@echo "rx_tran: one whole-front-end transient at typ, about 7 minutes on one core"
	signoff sim signoff/karif.toml rx_tran --corner typ --samples 0

# measurement tests, then the whole sign-off
test: netlists layout extract
	python3 -m pytest -q
	signoff run signoff/channel.toml
	signoff run signoff/karif.toml

# Records outside CI. Each writes its run folders under OUT and prints its figures.
OUT ?= build/records
JOBS ?= 3
CROSSINGS := slow_cold,fast_low_hot,slow_bcs_cold,slow_bcs_hot,fast_wcs_cold,fast_wcs_hot
CROSSING_BENCHES := rx_s11 lo_startup lo_loop notch vcm_loop bias_startup rx_nf rx_tran

.PHONY: twotone twotone-split compression crossings irr_samples controller-lo opcheck lo-crossing

# two tones at -40 and -35 dBm each at every corner, then one tone at -35 dBm at slow_hot for the floor
# The single run waits for the pairs, so no more than two transients run at once.
TWOTONE_CORNERS := typ,slow_hot,slow_cold,fast_cold
twotone: netlists extract
	signoff sim benches/twotone.toml twotone --corner $(TWOTONE_CORNERS) --at tone_dbm=-40,-35 -j 2 --out $(OUT)/twotone_pair; \
	pair_status=$$?; \
	signoff sim benches/twotone.toml twotone --corner slow_hot --at tone_dbm=-35 --at tones=1 -j 1 --out $(OUT)/twotone_single; \
	test $$pair_status = 0 -a $$? = 0
	python3 -m benches.twotone_summary $(OUT)/twotone_pair $(OUT)/twotone_single

# one tone at LO + 1 MHz from -40 to -15 dBm available, for the input 1 dB compression point
COMPRESSION_CORNERS := typ,slow_hot
COMPRESSION_LEVELS := -40,-35,-30,-28,-26,-24,-20,-15
compression: netlists extract
	signoff sim benches/compression.toml compression --corner $(COMPRESSION_CORNERS) --at tone_dbm=$(COMPRESSION_LEVELS) -j 2 --out $(OUT)/compression
	python3 -m benches.compression_summary $(OUT)/compression

# The front end split at the Gm gates, at typ and slow_hot. The channel's source resistance and
# inductance stand for the LNA tank with channel Q across it (twotone_source against
# twotone_channel_input), and its EMF puts the whole front end's Gm-input tone on its gates.
SPLIT_TYP := --at source_r=93.91 --at source_l=2.192n
SPLIT_SLOW_HOT := --at source_r=98.39 --at source_l=2.596n
twotone-split: netlists extract
	signoff sim benches/twotone_split.toml twotone_gate twotone_source twotone_channel_input --corner typ,slow_hot -j 2 --out $(OUT)/split_gate
	signoff sim benches/twotone_split.toml twotone_op --corner typ,slow_hot --schematic -j 2 --out $(OUT)/split_op
	signoff sim benches/twotone_split.toml twotone_channel --corner typ $(SPLIT_TYP) --at source_dbv=-31.7,-26.7 -j 2 --out $(OUT)/split_channel_typ
	signoff sim benches/twotone_split.toml twotone_channel --corner slow_hot $(SPLIT_SLOW_HOT) --at source_dbv=-32.5,-27.5 -j 2 --out $(OUT)/split_channel_slow_hot
	signoff sim benches/twotone_split.toml twotone_channel --corner slow_hot $(SPLIT_SLOW_HOT) --at source_dbv=-27.5 --at tones=1 -j 1 --out $(OUT)/split_channel_single
	signoff sim benches/twotone_split.toml twotone_frozen --corner typ,slow_hot --at tone_dbm=-40,-35 -j 2 --out $(OUT)/split_frozen
	signoff sim benches/twotone_split.toml twotone_swing --corner typ,slow_hot $(SPLIT_SLOW_HOT) --at source_dbv=-27.5 -j 2 --out $(OUT)/split_swing
	python3 -m benches.twotone_split_summary --gate $(OUT)/split_gate \
	  --channel $(OUT)/split_channel_typ $(OUT)/split_channel_slow_hot $(OUT)/split_channel_single --frozen $(OUT)/split_frozen

# the higher quad gate at each commutation, at the four corners and both ends of the LO level
lo-crossing: netlists
	signoff sim benches/twotone_split.toml lo_crossing --corner $(TWOTONE_CORNERS) --at lo_peak=0.25,0.4 -j 2 --out $(OUT)/lo_crossing

# Samples are left out here, so the notch and the image rejection run without mismatch.
# Rows set for typ alone (power) are judged at every crossing too and can miss, so the
# headroom run goes ahead whatever the first run returns.
crossings: netlists extract
	signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 -j $(JOBS) --out $(OUT)/crossings; \
	benches_status=$$?; \
	signoff sim benches/crossings.toml headroom --corner $(CROSSINGS) --schematic -j $(JOBS) --out $(OUT)/crossings_headroom; \
	headroom_status=$$?; \
	test $$benches_status = 0 && test $$headroom_status = 0

irr_samples: netlists extract
	signoff sim signoff/karif.toml rx_tran --corner slow_hot,fast_cold --samples 8 -j $(JOBS) --out $(OUT)/irr_samples
	python3 -m benches.irr_summary $(OUT)/irr_samples

# rx_tran with test_control in kit cells and the LO running, at every corner, to compare with
# rx_tran's inverter view; about 70 minutes a corner
controller-lo: netlists extract
	signoff sim benches/controller_lo.toml rx_tran_control --corner typ,slow_hot,slow_cold,fast_cold --samples 0 -j 4 --out $(OUT)/controller_lo

# The operating point of every deck at the four corners and the crossings, each deck's analyses
# replaced by op, then the same with the resized limiter of tests/cases in place of the schematic's.
# Both passes run whatever the first returns.
OPCHECK_CORNERS := typ,slow_hot,$(CROSSINGS),fast_cold
opcheck:
	python3 -m benches.opcheck --corner $(OPCHECK_CORNERS) -j $(JOBS) --out $(OUT)/opcheck; \
	design_status=$$?; \
	python3 -m benches.opcheck --corner $(OPCHECK_CORNERS) -j $(JOBS) --out $(OUT)/opcheck_limiter \
	  --limiter tests/cases/lo_limiter_resized.spice; \
	limiter_status=$$?; \
	test $$design_status = 0 && test $$limiter_status = 0
