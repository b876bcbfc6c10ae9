PYTHON ?= python3.11
VENV := .venv
BIN := $(VENV)/bin
CORNER := tt_025C_1v80
CELLS := dfxtp_1,dfrtp_4,sdfxtp_2,edfxtp_1,dlxtp_1,dlclkp_2,inv_2
TIMED := bash .ci/timed

.PHONY: venv demo mapping test test-built pending signoff check clean

$(BIN)/reflop: pyproject.toml constraints.txt
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --disable-pip-version-check -c constraints.txt -e '.[test]'
	touch $@

venv: $(BIN)/reflop

demo: venv
	$(BIN)/reflop characterise --cells $(CELLS) --corner $(CORNER)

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

signoff:
	signoff run signoff/characterised.toml

check:
	@$(MAKE) --no-print-directory pending
	@$(TIMED) packages $(MAKE) --no-print-directory venv
	@$(TIMED) pytest $(MAKE) --no-print-directory test
	@$(TIMED) flow $(MAKE) --no-print-directory demo
	@$(TIMED) pytest-built $(MAKE) --no-print-directory test-built
	@$(TIMED) mapping $(MAKE) --no-print-directory mapping
	@$(TIMED) signoff $(MAKE) --no-print-directory signoff

clean:
	rm -rf build
