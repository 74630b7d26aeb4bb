SIGNOFF ?= signoff
PDK_ROOT ?= /opt/pdk
comma := ,
space := $(empty) $(empty)
CONFIG := signoff/soplar.toml
PYTHON ?= python3
# the CRC package first: Icarus reads a package before the files that import it
RTL := rtl/soplar_crc.sv rtl/soplar_dec.sv rtl/soplar_dec_cosim.sv
LINK_RTL := rtl/soplar_crc.sv rtl/soplar_enc.sv rtl/soplar_dec.sv rtl/soplar_dec_cosim.sv rtl/soplar_link_cosim.sv
CRC_WORD := $(shell $(PYTHON) -c 'from soplar.stimulus import CRC_WORD; print(f"{CRC_WORD:08X}")')
CORNERS := tt ss_cold ss_hot ff_hot
CORNER_BENCHES := link link8 delay droop ripple startup loop frontend reflection thresholds
LINK_RUN := build/signoff/soplar.sim.link/spec/link/tt

.PHONY: all build typical corners mismatch crossings sections sections40 crc_corners test ci layout png drc lvs pex rules model plots rtl clean

all: build

build: build/rtl/soplar_dec.vvp build/rtl/soplar_dec40.vvp build/rtl/soplar_link_crc.vvp build/stim/link20.spice layout

build/rtl/soplar_dec.vvp: $(RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -s soplar_dec_cosim -o $@ $(RTL)

build/rtl/soplar_dec40.vvp: $(RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -s soplar_dec_cosim -P soplar_dec_cosim.RATE=40 -o $@ $(RTL)

# the encoder and the CRC-mode decoder in one image, the word from soplar/stimulus.py
build/rtl/soplar_link_crc.vvp: $(LINK_RTL) soplar/stimulus.py
	@mkdir -p $(@D)
	iverilog -g2012 -s soplar_link_cosim -P "soplar_link_cosim.WORD=32'h$(CRC_WORD)" -o $@ $(LINK_RTL)

build/stim/link20.spice: soplar/stimulus.py
	$(PYTHON) -m soplar.stimulus build/stim

# signoff sim also judges rows outside their own corners (pulse_most, an ss_hot row, at tt), so its
# exit status is no verdict here; the decoded frame is, and signoff run judges the rows
typical: build
	$(SIGNOFF) sim $(CONFIG) link --corner tt || echo "typical: signoff sim exited non-zero, see the rows above; the frame below is the result"
	$(PYTHON) -m soplar.measure frame $(LINK_RUN)/link20.dat --vdd 1.2

corners: build
	$(SIGNOFF) sim $(CONFIG) $(CORNER_BENCHES) --corner $(subst $(space),$(comma),$(CORNERS)) --samples 0 --out build/corners

mismatch: build
	$(SIGNOFF) sim $(CONFIG) ripple droop --corner tt --samples 10 --out build/mismatch

EXTRA := benches/crossings.toml
CROSSINGS := ss_cold ff_hot_low ff_cold_high ss_cold_bcs ss_hot_bcs ff_hot_wcs ff_cold_wcs tt_low tt_high
CROSSING_BENCHES := blk_tx frontend loop blk_st delay thresholds
SECTIONS := 2 5 10

crossings: build
	$(SIGNOFF) sim $(EXTRA) $(CROSSING_BENCHES) --corner $(subst $(space),$(comma),$(CROSSINGS)) --out build/crossings

# the source end (link) and section 8 (link8) have decks of their own
sections: build $(foreach n,$(SECTIONS),build/sections/link$(n).sp)
	$(SIGNOFF) sim $(EXTRA) link $(foreach n,$(SECTIONS),link$(n)) link8 --corner $(subst $(space),$(comma),$(CORNERS)) --out build/sections/run

build/sections/link10.sp: benches/link8.sp
	@mkdir -p $(@D)
	sed -e 's/ladder section 8/ladder section 10, the far end,/; s/\bsec8\b/far/g' $< > $@

build/sections/link%.sp: benches/link8.sp
	@mkdir -p $(@D)
	sed -e 's/ladder section 8/ladder section $*/; s/\bsec8\b/sec$*/g' $< > $@

# 40 Mb/s at the source end and at the sections nearest it, at every corner
SECTIONS40 := 2 5

sections40: build $(foreach n,$(SECTIONS40),build/sections/link40_$(n).sp)
	$(SIGNOFF) sim $(EXTRA) link40 $(foreach n,$(SECTIONS40),link40_$(n)) --corner $(subst $(space),$(comma),$(CORNERS)) --out build/sections40/run

build/sections/link40_%.sp: benches/link8.sp
	@mkdir -p $(@D)
	sed -e 's/ladder section 8/ladder section $*/; s/\bsec8\b/sec$*/g; s/20 Mb\/s/40 Mb\/s/' \
	  -e 's/link20/link40/g; s/soplar_dec\.vvp/soplar_dec40.vvp/; s/stop = 2400n/stop = 1500n/; s/frame_end = 2200n/frame_end = 1300n/' $< > $@

VENV := build/venv

$(VENV)/bin/pytest:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q pytest klayout

test: build $(VENV)/bin/pytest
	$(VENV)/bin/python -m pytest -q tests

ci:
	bash .ci/run

PDK_ROOT ?= /opt/pdk
CORE := signoff/core.toml

LAYOUT_GDS := build/layout/soplar_core.gds
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

layout: $(LAYOUT_GDS)

$(LAYOUT_GDS): layout/soplar_core.py cells/soplar_ext.spice cells/soplar_st.spice cells/soplar_core.spice
	$(KLAYOUT) -r layout/soplar_core.py

# the committed picture of the drawn core, made by layout/render.py; the hidden layers carry
# the PCells' name texts
png: doc/layout.png

doc/layout.png: $(LAYOUT_GDS) layout/render.py
	$(KLAYOUT) -rd gds=build/layout/soplar_core.gds -rd cell=soplar_core -rd png=$@ \
	  -rd width=1000 -rd height=480 -rd hide=63,31,40,51,52 -rd pdk_root=$(PDK_ROOT) -r layout/render.py

drc lvs: layout
	$(SIGNOFF) run $(CORE) --only $@

pex: layout
	$(SIGNOFF) extract $(CORE) soplar_core

# the project's own LU.b and wide-metal scripts on the drawn core, which holds both blocks; any violation fails
rules: layout $(VENV)/bin/pytest
	$(VENV)/bin/python -m layout.rules build/layout/soplar_core.gds | tee build/layout/soplar_core.rules
	awk -F' = ' '/_violations/ {seen++; if ($$2 != 0) bad = 1} END {exit bad || seen != 2}' build/layout/soplar_core.rules

# the model's figures at every corner from its own block runs, and its error rate curves
MODEL_RUN := build/model

model: build $(VENV)/.plots
	$(SIGNOFF) sim $(CONFIG) model --corner $(subst $(space),$(comma),$(CORNERS)) --out $(MODEL_RUN)
	$(VENV)/bin/python -m soplar.plots $(MODEL_RUN)/spec $(MODEL_RUN) --only ber

# the datasheet's curves, from the last whole signoff run of soplar.toml
SIGNOFF_RUN := build/signoff/soplar/spec

plots: $(VENV)/.plots
	$(VENV)/bin/python -m soplar.plots $(SIGNOFF_RUN) doc/plots

$(VENV)/.plots: $(VENV)/bin/pytest
	$(VENV)/bin/pip install -q matplotlib
	touch $@

# the Icarus benches and reset tests of the decoder and the encoder, and their runs through the
# stock OpenROAD flow at both rates
rtl:
	$(SIGNOFF) sim $(CONFIG) rtl reset enc_rtl enc_reset flow flow_dec40 flow_enc20 flow_enc40 --out build/rtl/signoff

# the encoder's CRC frame through the transistors at every corner; CI runs it at tt
crc_corners: build
	$(SIGNOFF) sim $(CONFIG) link_crc --corner $(subst $(space),$(comma),$(CORNERS)) --out build/crc_corners

clean:
	rm -rf build
