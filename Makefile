# norphase

.PHONY: converter test tests signoff cosim blocks settled layout extract plot stress sweep plots rows flow model-params clean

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

# place and route the sequencer and time it at the slow and fast corners
.PHONY: flow
flow:
	tclsh flow/sequencer.tcl

# run the model bench at typical and keep its parameters for the sequencer testbench
# The bench exits non-zero while a model row is missed, so only the written file is checked.
model-params: extract
	-signoff sim signoff/norphase.toml model --corner tt --samples 0 --out build/signoff/model_tt
	sed '2a // Copied to model/ by make model-params for the sequencer testbench.' \
		build/signoff/model_tt/spec/model/tt/norphase_params.svh > model/norphase_params.svh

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

# peak switch voltages at 3.6 V and 150 mA on the extracted stage, at tt and ff_hot
stress: cosim extract
	for corner in tt ff_hot; do \
		signoff sim benches/blocks.toml stress --corner $$corner --samples 0 --at code=60 \
			--at iload_ma=150 --at vin=3.6 --out build/signoff/stress_$$corner || exit 1; \
	done

# efficiency against load at code 60 and tt, at the three inputs, for the datasheet
# A run that is not settled prints its reason and leaves a gap in the curve.
sweep: cosim extract
	-signoff sim signoff/norphase.toml converter --corner tt --samples 0 --at code=60 \
		--at iload_ma=50,100,150 --at vin=3.0,3.3,3.6 --out build/signoff/sweep

# the datasheet's plots, from the sweep, the model (its tt parameters for the start-up) and a whole sign-off run
plots:
	tclsh doc/plots.tcl efficiency build/signoff/sweep/spec/converter doc/efficiency.png
	tclsh doc/plots.tcl loop_gain $(wildcard build/signoff/norphase/spec/loop_gain/tt_code_60*/post.log) doc/loop_gain.png
	tclsh doc/plots.tcl ripple_k $(wildcard build/signoff/norphase/spec/model/tt/ripple_vs_k.txt) doc/ripple_k.png
	tclsh doc/plots.tcl load_step $(wildcard build/signoff/norphase/spec/load_step/tt*/load_step.txt) doc/load_step.png
	mkdir -p build
	tclsh tb/icarus.tcl startup_trace_tb -Imodel rtl/sequencer.sv model/norphase.sv tb/startup_trace_tb.sv > build/startup_trace.log
	tclsh doc/plots.tcl startup build/startup_trace.log doc/startup.png

# the datasheet's table of every row, from a whole sign-off run of both configurations
rows:
	tclsh doc/rows.tcl doc/rows.rst "Converter configuration" build/signoff/norphase signoff/norphase.toml \
		"Power stage configuration" build/signoff/power_stage signoff/power_stage.toml

# run each corner's closed loop for 1 us and write its end state as the decks' start table
# Rerun this whenever a cell changes; the drift rows catch a stale table.
SETTLE_CORNERS = tt ss_cold ss_hot ff_hot
# the table is read at 3.3 V, where the efficiency rows are judged at every corner
SETTLE_VIN = 3.3
settled: cosim
	mkdir -p build
	for corner in $(SETTLE_CORNERS); do \
		signoff sim benches/blocks.toml settle --corner $$corner --samples 0 --at vin=$(SETTLE_VIN) \
			--out build/settle/$$corner > build/settle_$$corner.log 2>&1 & \
	done; wait
	tclsh benches/post/settled.tcl benches/settled.inc \
		$(foreach corner,$(SETTLE_CORNERS),$(corner)=build/settle/$(corner)/spec/settle/$(corner)_vin_$(SETTLE_VIN)/run.log)

clean:
	rm -rf build
