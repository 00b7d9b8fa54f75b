# Emmlox build and checks

CONFIG := signoff/emmlox.toml
SIGNOFF := signoff

.PHONY: sim test unit signoff pending mismatch cases clean

# whole circuit at typical
sim:
	$(SIGNOFF) sim $(CONFIG) function --corner tt --samples 0

test: unit signoff pending

unit:
	tclsh tests/all.tcl

signoff:
	$(SIGNOFF) run $(CONFIG)

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# early phase record: 16 mismatch samples at typical
mismatch:
	$(SIGNOFF) sim $(CONFIG) function --corner tt --samples 16

cases:
	tclsh tests/cases/generate.tcl

clean:
	rm -rf build
