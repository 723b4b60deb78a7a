# norphase

.PHONY: converter test tests signoff clean

# run the closed-loop converter at typical, code 60 and 150 mA
converter:
	signoff sim benches/design.toml converter --corner tt --out build/signoff/converter

# run the project's own tests, then the sign-off, as CI does
test: tests signoff

tests:
	tclsh tests/all.tcl

signoff:
	signoff run signoff/norphase.toml
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
