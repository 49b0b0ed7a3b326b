# photofront: build, main bench, tests

CONFIG := signoff/photofront.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3

.PHONY: all rtl tables layout frontend unit test signoff pending crossings model transfer clean

all: rtl layout

# sequencer for d_cosim
rtl: build/rtl/pf_seq.vvp

build/rtl/pf_seq.vvp: rtl/pf_seq.sv benches/cosim/build.sh
	benches/cosim/build.sh

# drawn current memory, build/gds/pf_mem.gds
layout:
	$(PYTHON) layout/pf_mem.py

# gm/ID tables from the kit's models
tables:
	$(PYTHON) sizing/gmid.py

# main job: whole circuit with the sequencer at the typical corner
frontend: rtl layout
	signoff sim $(CONFIG) frontend --corner tt

unit: rtl
	$(PYTHON) -m pytest -q tests

signoff: rtl layout
	signoff run $(CONFIG)

# crossings of the ranges and the 100-seed mismatch run, outside CI
crossings: rtl layout
	benches/crossings/run.sh

# real-number model: wake and the first hold with the gated tone
model:
	$(PYTHON) model/simulate.py --out build/model
	$(PYTHON) model/measure.py zt build/model/photofront.rec

# autozero transfer of the model against the theory, outside CI
transfer:
	$(PYTHON) model/transfer.py --out build/transfer

pending:
	@echo "signoff/pending:"
	@grep -vE '^\s*(#|$$)' signoff/pending || true

# every configuration is signed off whole; the verdicts decide and the
# pending list is printed either way
test: unit layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	$(MAKE) --no-print-directory pending; exit $$status

clean:
	rm -rf build
