PYTHON ?= python3.11
VENV := .venv
BIN := $(VENV)/bin
CORNER := tt_025C_1v80
CELLS := dfxtp_1,dfrtp_4,sdfxtp_2,edfxtp_1,dlxtp_1,dlclkp_2,inv_2
SWEPT := dfxtp_1,dfrtp_4,sdfxtp_2,edfxtp_1,dlxtp_1,dlclkp_2
# CI characterises the sample afresh and writes the kept cells from the results that
# full-check made, once their provenance is shown current
SAMPLE := dfxtp_1,dlxtp_1,dlclkp_2,inv_2
KEPT := dfrtp_4,sdfxtp_2,edfxtp_1
STORED := tests/cases/characterised/$(CORNER)
# the CI sample's sweep, sized by make check on two cores
CI_VARIANTS := 15
TIMED := bash .ci/timed

SPLITS := sizing topology function

.PHONY: venv demo sweep model predict anchored ring full-predicted full-check full-sweep regret-pools full-model variants dfxtp_4 mapping test test-built pending signoff check clean

$(BIN)/reflop: pyproject.toml constraints.txt
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --disable-pip-version-check -c constraints.txt -e '.[test]'
	touch $@

venv: $(BIN)/reflop

demo: venv
	$(BIN)/reflop characterise --cells $(SAMPLE) --corner $(CORNER)
	$(BIN)/reflop liberty --cells $(KEPT) --corner $(CORNER) --stored $(STORED)

sweep: venv
	$(BIN)/reflop sweep --cells dfxtp_1 --variants $(CI_VARIANTS) --corner $(CORNER)

# the unseen-points gate: the CI sample's held-out variants predicted from the model fitted here
model: venv
	$(BIN)/reflop split --splits sizing --corner $(CORNER)
	$(BIN)/reflop fit --split sizing --corner $(CORNER)
	$(BIN)/reflop evaluate --split sizing --corner $(CORNER) --gate
	$(BIN)/reflop evaluate --split sizing --corner $(CORNER) --gate --anchor 2
	$(BIN)/reflop regret --split sizing --budget 1,5% --corner $(CORNER)

# the held-out variants of the CI sample written from that model, with no simulation of them; signoff
# judges them against their own netlists
predict: venv
	rm -rf build/lib/predicted/$(CORNER)
	$(BIN)/reflop predict --held-out --split sizing --corner $(CORNER)

# the same variants pulled in by two direct points of each arc, run in ngspice on each variant
anchored: venv
	rm -rf build/lib/anchored/$(CORNER)
	$(BIN)/reflop predict --held-out --split sizing --anchor 2 --corner $(CORNER)

# the timed-paths gate: a ring of 11 inverters loaded by the cell's clock pin and a chain of 4 through its
# written arcs, ngspice against OpenSTA, on three characterised cells and one predicted variant; every run
# goes, and the target fails after the last if one failed
RING_LIBS := $(foreach cell,dfxtp_1 dlxtp_1 dlclkp_2,build/lib/characterised/$(CORNER)/sky130_fd_sc_hd__$(cell).lib) \
	build/lib/predicted/$(CORNER)/sky130_fd_sc_hd__dfxtp_1__c189_m155_s147_o174.lib
ring: venv
	status=0; for lib in $(RING_LIBS); do \
	  $(BIN)/reflop ring --variant $$lib --stages 11 --corner $(CORNER) || status=1; \
	  $(BIN)/reflop ring --variant $$lib --stages 4 --chain --corner $(CORNER) || status=1; done; exit $$status

# outside CI: the full sweep's sizing split predicted from its model, the variants within every bound signed
# off by name in signoff/predicted_full.toml, and the report; a refused variant is recorded and reported
full-predicted: venv
	rm -rf build/lib/predicted/$(CORNER)/full
	-$(BIN)/reflop predict --held-out --split sizing --label full --corner $(CORNER)
	-signoff run signoff/predicted_full.toml
	$(BIN)/reflop predict-report --split sizing --label full --corner $(CORNER) \
	  --signoff build/signoff/predicted_full/report.json --out reports/$(CORNER)/predicted.md

# outside CI: every cell afresh, kept for CI, with the six cells' sweep and two variants by
# the full method, each signed off
full-check: venv
	$(BIN)/reflop characterise --cells $(CELLS) --corner $(CORNER)
	$(BIN)/reflop keep --cells $(KEPT) --corner $(CORNER) --to $(STORED)
	@$(MAKE) --no-print-directory sweep model predict anchored ring test-built mapping signoff
	$(BIN)/reflop report --cells $(CELLS) --corner $(CORNER) --out reports/$(CORNER)/characterised.md
	@$(MAKE) --no-print-directory variants dfxtp_4 full-sweep regret-pools full-model full-predicted

full-sweep: venv
	$(BIN)/reflop sweep --cells $(SWEPT) --variants 12 --corner $(CORNER) --label full
	$(BIN)/reflop sweep-report --corner $(CORNER) --label full --out reports/$(CORNER)/sweep.md

# outside CI: pools of 40 variants a cell, drawn plainly with another seed, that no fit trains on
regret-pools: venv
	$(BIN)/reflop sweep --cells $(SWEPT) --variants 40 --seed 40 --draw plain --corner $(CORNER) --label regret

# every split is evaluated, and the run fails after the last if one failed
full-model: venv
	$(BIN)/reflop split --label full --corner $(CORNER)
	status=0; for split in $(SPLITS); do \
	  $(BIN)/reflop fit --split $$split --label full --corner $(CORNER) || exit 1; \
	  $(BIN)/reflop evaluate --split $$split --label full --corner $(CORNER) --out reports/$(CORNER)/$$split.md \
	    --pending-rows || status=1; \
	  for count in 1 2 4; do $(BIN)/reflop evaluate --split $$split --label full --corner $(CORNER) \
	    --anchor $$count --pending-rows || status=1; done; \
	  $(BIN)/reflop evaluate --split $$split --label full --sweep regret --corner $(CORNER) \
	    --out reports/$(CORNER)/regret_pools.$$split.md --score > /dev/null || status=1; done; \
	$(BIN)/reflop learning --label full --pool regret --sizes 6,9,12 --corner $(CORNER) \
	  --out reports/$(CORNER)/learning.md || status=1; exit $$status

variants: venv
	$(BIN)/reflop variant --cell dfxtp_1 --scale clkbuf=1.6,slave=1.5 --corner $(CORNER)
	$(BIN)/reflop variant --cell dfrtp_4 --scale clkbuf=1.4,slave=0.8 --corner $(CORNER)
	signoff run signoff/variants.toml

# outside CI: the kit's dfxtp_4, whose CLK to Q grid needs the fallback of a collapsing time step
dfxtp_4: venv
	$(BIN)/reflop characterise --cells dfxtp_4 --corner $(CORNER) --work build/dfxtp_4
	signoff run signoff/dfxtp_4.toml

mapping: venv
	$(BIN)/reflop map --corner $(CORNER)

test: venv
	$(BIN)/python -m pytest -q -m "not built"

test-built: venv
	$(BIN)/python -m pytest -q -m built

pending:
	@echo "== signoff/pending"
	@cat signoff/pending
	@echo "=="

# every configuration runs, and the target fails after the last if one failed
signoff:
	status=0; for name in characterised predicted anchored; do signoff run signoff/$$name.toml || status=1; done; exit $$status

check:
	@$(MAKE) --no-print-directory pending
	@$(TIMED) packages $(MAKE) --no-print-directory venv
	@$(TIMED) pytest $(MAKE) --no-print-directory test
	@$(TIMED) flow $(MAKE) --no-print-directory demo
	@$(TIMED) sweep $(MAKE) --no-print-directory sweep
	@$(TIMED) model $(MAKE) --no-print-directory model
	@$(TIMED) predict $(MAKE) --no-print-directory predict anchored
	@$(TIMED) ring $(MAKE) --no-print-directory ring
	@$(TIMED) pytest-built $(MAKE) --no-print-directory test-built
	@$(TIMED) mapping $(MAKE) --no-print-directory mapping
	@$(TIMED) signoff $(MAKE) --no-print-directory signoff

clean:
	rm -rf build
