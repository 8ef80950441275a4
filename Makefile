# GATMO benches, tests and sign-off

SIGNOFF ?= signoff
CONFIG := signoff/gatmo.toml
BENCHES := osc zin reversal comparator stability startup pd tempco codes ramp

.PHONY: all test unit signoff clean netlists mismatch crossings $(BENCHES)

all: osc

# One bench at tt, nominal devices, with its figures printed
$(BENCHES):
	$(SIGNOFF) sim $(CONFIG) $@ --corner tt --samples 0 --out build/sim/$@

# Period ratio over 200 fixed seeds at tt, outside CI; writes doc/mismatch.md
mismatch:
	$(SIGNOFF) sim $(CONFIG) osc --corner tt --samples 200 -j 6 --out build/mismatch
	python3 benches/mismatch.py build/mismatch > doc/mismatch.md

# Each block's shortest bench and start16 at the crossings in benches/crossings.toml, outside CI
crossings:
	python3 benches/crossings.py --signoff $(SIGNOFF) -j 3

netlists:
	python3 circuits/out_mirror.py

unit:
	python3 -m unittest discover -s tests -p 'test_*.py' -v

signoff:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	$(SIGNOFF) run $(CONFIG)

test: unit signoff

clean:
	rm -rf build
