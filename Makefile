SIGNOFF ?= signoff
CONFIG := signoff/soplar.toml
PYTHON ?= python3
RTL := rtl/soplar_dec_cosim.sv rtl/soplar_dec.sv
CORNERS := tt ss_cold ss_hot ff_hot
CORNER_BENCHES := link delay droop ripple startup loop
LINK_RUN := build/signoff/soplar.sim.link/spec/link/tt

.PHONY: all build typical corners mismatch test ci layout drc lvs pex model rtl crossings clean

all: build

build: build/rtl/soplar_dec.vvp build/rtl/soplar_dec40.vvp build/stim/link20.spice

build/rtl/soplar_dec.vvp: $(RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -s soplar_dec_cosim -o $@ $(RTL)

build/rtl/soplar_dec40.vvp: $(RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -s soplar_dec_cosim -P soplar_dec_cosim.RATE=40 -o $@ $(RTL)

build/stim/link20.spice: soplar/stimulus.py
	$(PYTHON) -m soplar.stimulus build/stim

typical: build
	$(SIGNOFF) sim $(CONFIG) link --corner tt
	$(PYTHON) -m soplar.measure frame $(LINK_RUN)/link20.dat --vdd 1.2

corners: build
	for bench in $(CORNER_BENCHES); do \
	  for corner in $(CORNERS); do $(SIGNOFF) sim $(CONFIG) $$bench --corner $$corner || exit 1; done; \
	done

mismatch: build
	$(SIGNOFF) sim $(CONFIG) ripple --corner tt --samples 10

VENV := build/venv

$(VENV)/bin/pytest:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q pytest klayout

test: build $(VENV)/bin/pytest
	$(VENV)/bin/python -m pytest -q tests

ci:
	bash .ci/run

layout drc lvs pex:
	@echo "make $@: the core is not drawn yet (listed in signoff/pending)" >&2; exit 1

model:
	@echo "make model: the link model is not built yet (listed in signoff/pending)" >&2; exit 1

rtl:
	@echo "make rtl: the decoder's self-checking bench, reset test and flow are not built yet (listed in signoff/pending)" >&2; exit 1

crossings:
	@echo "make crossings: the crossing runs are not written yet (listed in signoff/pending)" >&2; exit 1

clean:
	rm -rf build
