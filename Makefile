# norphase

.PHONY: converter test tests signoff cosim blocks clean

COSIM = build/cosim/sequencer_cosim.vvp

# run the closed-loop converter at typical, code 60 and 150 mA
converter: cosim
	signoff sim signoff/norphase.toml converter --corner tt --samples 0 \
		--at code=60 --at iload_ma=150 --at vin=3.3 --out build/signoff/converter

# run the project's own tests, then the sign-off, as CI does
test: tests signoff

tests:
	tclsh tests/all.tcl

signoff: cosim
	signoff run signoff/norphase.toml
	@echo "signoff/pending:"
	@cat signoff/pending

# build the sequencer wrapper that the start-up bench runs in d_cosim
cosim: $(COSIM)

$(COSIM): rtl/sequencer.sv tb/sequencer_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ tb/sequencer_cosim.sv rtl/sequencer.sv

# run the block benches that the sign-off leaves out, at typical
blocks:
	signoff sim benches/blocks.toml ref_dac power_stage --corner tt

clean:
	rm -rf build
