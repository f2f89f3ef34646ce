PYTHON ?= python3
SIGNOFF ?= signoff

.PHONY: all netlists layouts design tables tablecheck check test signoff pending clean

all: netlists layouts

netlists:
	$(PYTHON) -m nemta.xschem sky130 lld_biasdac build/design/sky130

layouts: netlists
	$(PYTHON) -m nemta.layout sky130 lld_biasdac build/layout/sky130

# refresh the committed copies after a design change
design: netlists
	mkdir -p design/sky130
	cp build/design/sky130/lld_biasdac.sch build/design/sky130/lld_biasdac.spice design/sky130/

# device tables of both kits; WORKERS sets the number of ngspice processes at once
tables:
	$(PYTHON) -m nemta.tables build $(if $(WORKERS),--workers $(WORKERS))

tablecheck:
	$(PYTHON) -m nemta.tables check $(if $(WORKERS),--workers $(WORKERS))

test:
	$(PYTHON) -m pytest -q tests

signoff: all
	$(SIGNOFF) run signoff/lld_sky130.toml

pending:
	@echo "open items (signoff/pending):"
	@grep -v '^#' signoff/pending

check: all test tablecheck signoff pending

clean:
	rm -rf build
