PYTHON ?= python3
SIGNOFF ?= signoff
KITS = sky130 sg13g2
# the targets that read build/design need the sizer first; check runs it once and clears this
SIZING ?= sizing
SIZED = lld_gm.sizing.json lld_gm.sizing.txt lld_gm.spice lld_biasdac.sizing.json lld_biasdac.sizing.txt \
        lld_channel.noise.json lld_channel.noise.txt
SCHEMATICS = lld_gm lld_biasdac lld_bias lld_channel
# The channel's run writes the schematics and symbols of its three blocks and one netlist of all four. The DAC
# gets a netlist of its own for LVS. lld_gm gets none, because build/design/<kit>/lld_gm.spice is the sizer's.
NETLISTED = lld_biasdac lld_channel
WRITE_SCHEMATICS = for kit in $(KITS); do for cell in $(NETLISTED); do \
	    $(PYTHON) -m nemta.xschem $$kit $$cell build/design/$$kit || exit 1; done; done

.PHONY: all netlists layouts biasdac sizing compare dynamic design stale tables resistors junctions tablecheck check test signoff signoff-built prediction pending clean

all: netlists layouts

netlists: $(SIZING)
	$(WRITE_SCHEMATICS)

layouts: netlists
	$(PYTHON) -m nemta.layout sky130 lld_biasdac build/layout/sky130

# the bias DAC alone, for its fault runs
biasdac:
	$(PYTHON) -m nemta.xschem sky130 lld_biasdac build/design/sky130
	$(PYTHON) -m nemta.layout sky130 lld_biasdac build/layout/sky130

# the channel's netlist of one kit from the committed sizing, for its fault runs
channel-%:
	$(PYTHON) -m nemta.xschem $* lld_channel build/design/$*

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

# the sized transconductor swept in ngspice beside its prediction; the mismatch samples are the
# channel's, from its signoff run (make prediction)
compare: $(SIZING)
	$(PYTHON) -m nemta.compare $(KITS) --design build/design --work build/compare --samples 0 --report build/compare/report.txt

# settling, supply rejection and overdrive of the sized transconductor with an ideal bias DAC
dynamic: $(SIZING)
	$(PYTHON) -m nemta.dynamic $(KITS) --design build/design --work build/dynamic --report build/dynamic/report.txt \
	    $(if $(WORKERS),--workers $(WORKERS))

# refresh the committed copies after a design change; the schematics are written after the copy, so they
# follow the new sizing
design: sizing
	mkdir -p $(addprefix design/,$(KITS))
	for kit in $(KITS); do for file in $(SIZED); do cp build/design/$$kit/$$file design/$$kit/; done; done
	$(WRITE_SCHEMATICS)
	for kit in $(KITS); do \
	    for cell in $(SCHEMATICS); do cp build/design/$$kit/$$cell.sch build/design/$$kit/$$cell.sym design/$$kit/; done; \
	    for cell in $(NETLISTED); do cp build/design/$$kit/$$cell.spice design/$$kit/; done; done

# the committed sizing of every kit must be the one the sizer writes now, its JSON numbers up to the
# rounding of another machine
stale: $(SIZING)
	for kit in $(KITS); do $(PYTHON) -m nemta.stale design/$$kit build/design/$$kit $(SIZED) || exit 1; done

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

# both kits at once, each kit's log printed whole after both have ended
RUN_SIGNOFF = mkdir -p build; \
	$(SIGNOFF) run signoff/lld_sky130.toml > build/signoff-sky130.log 2>&1 & first=$$!; \
	$(SIGNOFF) run signoff/lld_sg13g2.toml > build/signoff-sg13g2.log 2>&1 & second=$$!; \
	wait $$first; one=$$?; wait $$second; two=$$?; \
	cat build/signoff-sky130.log build/signoff-sg13g2.log; test $$one -eq 0 && test $$two -eq 0

signoff: all
	$(RUN_SIGNOFF)

# the same on what is built already
signoff-built:
	$(RUN_SIGNOFF)

# the noise model, the DNL and LSB prediction and the channel's figures against ngspice and the last signoff runs
prediction:
	$(PYTHON) -m nemta.checks.noise --kit sky130 --signoff build/signoff/lld_sky130 --report build/checks/noise-sky130.txt
	$(PYTHON) -m nemta.checks.noise --kit sg13g2 --report build/checks/noise-sg13g2.txt
	$(PYTHON) -m nemta.checks.dnl --kit sky130 --signoff build/signoff/lld_sky130 --report build/checks/dnl-sky130.txt
	$(PYTHON) -m nemta.checks.channel --kit sky130 --signoff build/signoff/lld_sky130 --report build/checks/channel-sky130.txt
	$(PYTHON) -m nemta.checks.channel --kit sg13g2 --signoff build/signoff/lld_sg13g2 --report build/checks/channel-sg13g2.txt

pending:
	@echo "open items (signoff/pending):"
	@grep -v '^#' signoff/pending

# The sizer takes two cores and signoff all of them, so the tests and the table check run beside the
# sizer, and the comparisons beside signoff.
check:
	$(MAKE) -j3 sizing test tablecheck
	$(MAKE) SIZING= all stale
	$(MAKE) -j3 SIZING= compare dynamic signoff-built
	$(MAKE) prediction pending

clean:
	rm -rf build
