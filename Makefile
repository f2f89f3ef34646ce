PYTHON ?= python3
SIGNOFF ?= signoff
KITS = sky130 sg13g2
SIZED = lld_gm.sizing.json lld_gm.sizing.txt lld_gm.spice lld_biasdac.sizing.json lld_biasdac.sizing.txt \
        lld_channel.noise.json lld_channel.noise.txt

.PHONY: all netlists layouts biasdac sizing compare dynamic design stale tables resistors junctions tablecheck check test signoff prediction pending clean

all: netlists layouts

netlists: sizing
	$(PYTHON) -m nemta.xschem sky130 lld_biasdac build/design/sky130

layouts: netlists
	$(PYTHON) -m nemta.layout sky130 lld_biasdac build/layout/sky130

# the bias DAC alone, for its fault runs
biasdac:
	$(PYTHON) -m nemta.xschem sky130 lld_biasdac build/design/sky130
	$(PYTHON) -m nemta.layout sky130 lld_biasdac build/layout/sky130

# the channel of both kits from spec/lld_channel.toml and the committed tables; each kit takes one
# core, so numpy keeps to one thread
sizing: export OMP_NUM_THREADS = 1
sizing: export OPENBLAS_NUM_THREADS = 1
sizing:
	mkdir -p build/design
	$(PYTHON) -m nemta.size sky130 --out build/design > build/design/size-sky130.log 2>&1 & first=$$!; \
	$(PYTHON) -m nemta.size sg13g2 --out build/design > build/design/size-sg13g2.log 2>&1 & second=$$!; \
	wait $$first; one=$$?; wait $$second; two=$$?; \
	cat build/design/size-sky130.log build/design/size-sg13g2.log; test $$one -eq 0 && test $$two -eq 0

# the sized transconductor swept in ngspice beside its prediction
compare: sizing
	$(PYTHON) -m nemta.compare $(KITS) --design build/design --work build/compare --report build/compare/report.txt

# settling, supply rejection and overdrive of the sized transconductor with an ideal bias DAC
dynamic: sizing
	$(PYTHON) -m nemta.dynamic $(KITS) --design build/design --work build/dynamic --report build/dynamic/report.txt \
	    $(if $(WORKERS),--workers $(WORKERS))

# refresh the committed copies after a design change; the DAC's schematic follows its new sizing
design: sizing
	mkdir -p $(addprefix design/,$(KITS))
	for kit in $(KITS); do for file in $(SIZED); do cp build/design/$$kit/$$file design/$$kit/; done; done
	$(PYTHON) -m nemta.xschem sky130 lld_biasdac build/design/sky130
	cp build/design/sky130/lld_biasdac.sch build/design/sky130/lld_biasdac.spice design/sky130/

# the committed sizing of every kit must be the one the sizer writes now
stale: sizing
	for kit in $(KITS); do for file in $(SIZED); do cmp design/$$kit/$$file build/design/$$kit/$$file || exit 1; done; done

# device tables of both kits; WORKERS sets the number of ngspice processes at once
tables: resistors junctions
	$(PYTHON) -m nemta.tables build $(if $(WORKERS),--workers $(WORKERS))

resistors:
	$(PYTHON) -m nemta.tables resistors

junctions:
	$(PYTHON) -m nemta.tables junctions

tablecheck:
	$(PYTHON) -m nemta.tables check $(if $(WORKERS),--workers $(WORKERS))

test:
	$(PYTHON) -m pytest -q tests

signoff: all
	$(SIGNOFF) run signoff/lld_sky130.toml

# the noise model and the DNL prediction against ngspice and the samples of the last signoff run
prediction:
	$(PYTHON) -m nemta.checks.noise --kit sky130 --signoff build/signoff/lld_sky130 --report build/checks/noise-sky130.txt
	$(PYTHON) -m nemta.checks.noise --kit sg13g2 --report build/checks/noise-sg13g2.txt
	$(PYTHON) -m nemta.checks.dnl --kit sky130 --signoff build/signoff/lld_sky130 --report build/checks/dnl-sky130.txt

pending:
	@echo "open items (signoff/pending):"
	@grep -v '^#' signoff/pending

check: all stale test tablecheck compare dynamic signoff prediction pending

clean:
	rm -rf build
