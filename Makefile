# norphase

.PHONY: converter test tests signoff cosim blocks settled layout extract plot clean

COSIM = build/cosim/sequencer_cosim.vvp

# run the closed-loop converter at typical, code 60 and 150 mA
converter: cosim extract
	signoff sim signoff/norphase.toml converter --corner tt --samples 0 \
		--at code=60 --at iload_ma=150 --at vin=3.3 --out build/signoff/converter

# run the project's own tests, then the sign-off, as CI does
test: tests signoff

tests:
	tclsh tests/all.tcl

# Both configurations run whole and at once, and the make goes on past an open verdict.
# The stage's own run is short, so its log is printed after the converter's.
signoff: cosim extract
	mkdir -p build
	status=0; \
	signoff run signoff/power_stage.toml > build/power_stage_signoff.log 2>&1 & stage=$$!; \
	signoff run signoff/norphase.toml || status=1; \
	wait $$stage || status=1; \
	cat build/power_stage_signoff.log; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

# build the sequencer wrapper that the start-up bench runs in d_cosim
cosim: $(COSIM)

$(COSIM): rtl/sequencer.sv tb/sequencer_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ tb/sequencer_cosim.sv rtl/sequencer.sv

# run the block benches that the sign-off leaves out, at typical
blocks:
	signoff sim benches/blocks.toml ref_dac power_stage_hard --corner tt --out build/signoff/blocks
	signoff sim benches/blocks.toml power_stage --corner tt --at losses=1 --out build/signoff/blocks_stage

# draw the power stage from its netlist
layout: build/layout/power_stage.gds

build/layout/power_stage.gds: layout/power_stage.tcl cells/power_stage.spice
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/power_stage.tcl

# plot the drawn stage for the datasheet
plot: build/layout/power_stage.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/plot.tcl

# extract the drawn stage and merge its fingers, which the closed-loop runs simulate
extract: build/extracted/power_stage_merged.spice

build/extracted/power_stage_merged.spice: build/layout/power_stage.gds layout/merge_fingers.tcl
	signoff extract signoff/power_stage.toml -D merged=
	tclsh layout/merge_fingers.tcl build/extracted/power_stage.spice $@

# run each corner's closed loop for 1 us and write its end state as the decks' start table
# Rerun this whenever a cell changes; the drift rows catch a stale table.
SETTLE_CORNERS = tt ss_cold ss_hot ff_hot
settled: cosim
	mkdir -p build
	for corner in $(SETTLE_CORNERS); do \
		signoff sim benches/blocks.toml settle --corner $$corner --samples 0 \
			--out build/settle/$$corner > build/settle_$$corner.log 2>&1 & \
	done; wait
	tclsh benches/post/settled.tcl benches/settled.inc \
		$(foreach corner,$(SETTLE_CORNERS),$(corner)=build/settle/$(corner)/spec/settle/$(corner)/run.log)

clean:
	rm -rf build
