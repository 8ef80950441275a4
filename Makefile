# GATMO benches, tests and sign-off

SIGNOFF ?= signoff
CONFIG := signoff/gatmo.toml
# Cores for the runs outside CI: all of this machine's
JOBS ?= $(shell nproc)
MODEL_CORNERS := tt ss_cold ff_hot
comma := ,
space := $(empty) $(empty)
BENCHES := osc zin reversal comparator stability startup pd tempco codes ramp cosim poweron

.PHONY: all test unit signoff clean netlists layout offset mismatch crossings plots logic flow tb_params trim_corners $(BENCHES)

all: osc

# One bench at tt, nominal devices, with its figures printed
$(BENCHES): layout
	$(SIGNOFF) sim $(CONFIG) $@ --corner tt --samples 0 --out build/sim/$@

# Self-test benches in Icarus
logic:
	$(SIGNOFF) sim $(CONFIG) logic --corner tt --out build/sim/logic

# The model's parameters at each corner for the self-test's testbench, from the model bench. A row
# that misses its limit still leaves valid parameters, so the files are written and the verdict stays
# in the output; a bench that fails leaves no file and stops the target.
tb_params: layout
	$(SIGNOFF) sim $(CONFIG) model --corner $(subst $(space),$(comma),$(MODEL_CORNERS)) --samples 0 -j $(JOBS) --out build/sim/tb_params \
	  || echo "tb_params: the model bench reported a miss, see above"
	for corner in $(MODEL_CORNERS); do \
	  test -s build/sim/tb_params/spec/model/$$corner/gatmo_model_params.svh || exit 1; \
	  mkdir -p tb/corners/$$corner; \
	  (echo "// Written by make tb_params: the model bench's parameters at $$corner, cmult extracted, run build/sim/tb_params at commit $$(git rev-parse --short HEAD)"; \
	   cat build/sim/tb_params/spec/model/$$corner/gatmo_model_params.svh) > tb/corners/$$corner/gatmo_model_params.svh; \
	done

# DC current into the held top plate over 200 fixed seeds at tt, outside CI; the bench reads device
# currents, so it runs on the schematic
offset:
	$(SIGNOFF) sim $(CONFIG) offset --corner tt --schematic --samples 200 -j $(JOBS) --out build/offset
	python3 benches/offset.py build/offset > build/offset/offset.md

# Period ratio over 200 fixed seeds at tt, outside CI, and the offset run; writes doc/mismatch.md
mismatch: layout offset
	# signoff sim exits 1 when a seed misses a row; mismatch.py reads every run and fails on a void one
	-$(SIGNOFF) sim $(CONFIG) osc --corner tt --samples 200 -j $(JOBS) --out build/mismatch
	python3 benches/mismatch.py build/mismatch > build/mismatch/mismatch.md
	cat build/mismatch/mismatch.md build/offset/offset.md > doc/mismatch.md

# Each block's shortest bench and start16 at the crossings in benches/crossings.toml, outside CI
crossings: layout
	python3 benches/crossings.py --signoff $(SIGNOFF) -j $(JOBS)

# The whole transistor trim search at the corners and on a slow and a fast part, and the trimmed
# period over temperature, outside CI; writes doc/trim.md
trim_corners: layout
	python3 benches/trim_corners.py --signoff $(SIGNOFF) -j $(JOBS)

# Datasheet plots from fresh runs at tt on the extracted core, outside CI
plots: layout
	python3 doc/plots.py --signoff $(SIGNOFF)

# Self-test logic through the stock OpenROAD flow, slow and fast corners timed with a 5% derate
flow:
	flow/run.sh build/flow

# cmult drawn by layout/cmult.tcl on the kit's device generators
layout:
	mkdir -p build/gds
	rm -f build/gds/cmult.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/cmult.tcl </dev/null >build/gds/cmult.log 2>&1
	test -s build/gds/cmult.gds || (tail -20 build/gds/cmult.log; false)

netlists:
	python3 circuits/out_mirror.py
	python3 circuits/trimdac.py

unit:
	python3 -m unittest discover -s tests -p 'test_*.py' -v

signoff: layout
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	$(SIGNOFF) run signoff/cmult.toml
	$(SIGNOFF) run $(CONFIG)

test: unit signoff

clean:
	rm -rf build
