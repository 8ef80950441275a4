# GATMO benches, tests and sign-off

SIGNOFF ?= signoff
CONFIG := signoff/gatmo.toml
BENCHES := osc zin reversal comparator stability startup pd tempco codes

.PHONY: all test unit signoff clean netlists $(BENCHES)

all: osc

# One bench at tt, nominal devices, with its figures printed
$(BENCHES):
	$(SIGNOFF) sim $(CONFIG) $@ --corner tt --samples 0 --out build/sim/$@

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
