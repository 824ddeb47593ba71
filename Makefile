# bafsplitsar build and run targets
SHELL := /bin/bash
CORNER ?= tt
COSIM := build/cosim/sar_cosim.so
RTL := rtl/sar_logic.sv rtl/sar_cosim.sv

.PHONY: all cosim convert sim signoff test clean rules layout layout-png

all: cosim

# Verilator through ngspice's vlnggen; it names the library after the first .v file, of which there is none
$(COSIM): $(RTL)
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice -b vlnggen -- --top-module sar_cosim $(addprefix ../../,$(RTL)) > vlnggen.log 2>&1
	test -f build/cosim/.so || { tail -20 build/cosim/vlnggen.log; exit 1; }
	mv build/cosim/.so $@

cosim: $(COSIM)

# whole ADC converting DC points, one corner
convert: $(COSIM)
	signoff sim signoff/adc.toml convert --corner $(CORNER)

# any bench at one corner: make sim BENCH=comparator CORNER=ss_cold
sim: $(COSIM)
	signoff sim signoff/adc.toml $(BENCH) --corner $(CORNER)

signoff: $(COSIM)
	signoff run signoff/adc.toml

test:
	python3 -m pytest -q tests

# our own measurement of LU.b and the wide-metal spacing rules on the drawn CDAC
rules:
	python3 layout/rule_check.py build/layout/cdac.gds

# drawn CDAC, build/layout/cdac.gds, from the kit's PCells (a few seconds, so always redrawn)
layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/cdac.py

layout-png: layout
	python3 layout/plot.py build/layout/cdac.gds doc/cdac_layout.png

clean:
	rm -rf build
