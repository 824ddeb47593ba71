# bafsplitsar build and run targets
SHELL := /bin/bash
CORNER ?= tt
COSIM := build/cosim/sar_cosim.so
RTL := rtl/sar_logic.sv rtl/sar_cosim.sv

.PHONY: all cosim convert sim signoff test clean rules layout layout-png crossings dc16-mismatch cdac-mismatch dnl-bound \
	cross-ss-highvdd cross-ff-lowvdd cross-ss-fastpassives cross-ff-slowpassives characterise \
	datasheet model logic flow sine scurve offset-draws

all: cosim

# Verilator through ngspice's vlnggen; it names the library after the first .v file, of which there is none
$(COSIM): $(RTL)
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice -b vlnggen -- --top-module sar_cosim $(addprefix ../../,$(RTL)) > vlnggen.log 2>&1
	test -f build/cosim/.so || { tail -20 build/cosim/vlnggen.log; exit 1; }
	mv build/cosim/.so $@

cosim: $(COSIM) layout

# whole ADC converting DC points, one corner
convert: $(COSIM) layout
	signoff sim signoff/adc.toml convert --corner $(CORNER)

# any bench at one corner: make sim BENCH=comparator CORNER=ss_cold
sim: $(COSIM) layout
	signoff sim signoff/adc.toml $(BENCH) --corner $(CORNER)

signoff: $(COSIM) layout
	signoff run signoff/cdac.toml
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

# each block's shortest bench and one conversion at the crossings of the specification's ranges;
# make -k -j4 crossings runs the four side by side, and each leaves its table in build/crossings/NAME/spec
CROSS_BENCHES := comparator sampling vcm_loop noise first_trial dac_settling kickback convert
CROSS := signoff sim benches/crossings.toml $(CROSS_BENCHES) -j 2

crossings: cross-ss-highvdd cross-ff-lowvdd cross-ss-fastpassives cross-ff-slowpassives

cross-ss-highvdd: $(COSIM) layout
	$(CROSS) --corner ss_cold --at vdd=1.32 --out build/crossings/ss_highvdd 2>&1 | tee build/crossings_ss_highvdd.log

cross-ff-lowvdd: $(COSIM) layout
	$(CROSS) --corner ff_hot --at vdd=1.08 --out build/crossings/ff_lowvdd 2>&1 | tee build/crossings_ff_lowvdd.log

cross-ss-fastpassives: $(COSIM) layout
	$(CROSS) --corner ss_fastpassives --out build/crossings/ss_fastpassives 2>&1 | tee build/crossings_ss_fastpassives.log

cross-ff-slowpassives: $(COSIM) layout
	$(CROSS) --corner ff_slowpassives --out build/crossings/ff_slowpassives 2>&1 | tee build/crossings_ff_slowpassives.log

# the transistor sine at every corner and at the crossings, about half an hour of CPU each;
# make -k -j4 sine runs four side by side, and each leaves its log in build/sine/NAME.log
SINE := signoff sim benches/crossings.toml sine -j 1
SINE_RUNS := tt ss_cold ff_hot ss_highvdd ff_lowvdd ss_fastpassives ff_slowpassives
SINE_AT_tt := --corner tt
SINE_AT_ss_cold := --corner ss_cold
SINE_AT_ff_hot := --corner ff_hot
SINE_AT_ss_highvdd := --corner ss_cold --at vdd=1.32
SINE_AT_ff_lowvdd := --corner ff_hot --at vdd=1.08
SINE_AT_ss_fastpassives := --corner ss_fastpassives
SINE_AT_ff_slowpassives := --corner ff_slowpassives

sine: $(SINE_RUNS:%=build/sine/%.log)

build/sine/%.log: $(COSIM) layout
	@rm -rf build/sine/$* && mkdir -p build/sine
	-$(SINE) $(SINE_AT_$*) --out build/sine/$* > $@ 2>&1

# the comparator's offset over 100 mismatch draws at ff_hot, which sizes the trim
offset-draws:
	mkdir -p build
	set -o pipefail; signoff sim signoff/adc.toml offset --corner ff_hot --samples 100 --seed 7 -j 2 \
		--out build/offset_draws 2>&1 | tee build/offset_draws.log

# dc16 over three mismatch draws at tt
dc16-mismatch: $(COSIM) layout
	signoff sim benches/mismatch.toml dc16 --corner tt --samples 3 --seed 1 --out build/dc16_mismatch 2>&1 | tee build/dc16_mismatch.log

# the drawn array's bit weights over 30 mismatch draws at tt
cdac-mismatch: layout
	signoff sim benches/mismatch.toml cdac_weights --corner tt --samples 30 --seed 1 -j 4 --out build/cdac_mismatch 2>&1 | tee build/cdac_mismatch.log

# the pooled unit sigma over 100 draws of the drawn array at tt, its 95 % upper bound and the peak DNL there
DNL_BOUND_OUT ?= build/dnl_bound
dnl-bound: layout
	mkdir -p $(dir $(DNL_BOUND_OUT))
	set -o pipefail; signoff sim benches/mismatch.toml cdac_weights --corner tt --samples 100 --seed 1 -j 2 \
		--out $(DNL_BOUND_OUT) 2>&1 | tee $(DNL_BOUND_OUT).log
	set -o pipefail; python3 benches/dnl_bound.py --draws 100 $(DNL_BOUND_OUT)/spec/cdac_weights | tee $(DNL_BOUND_OUT).txt

# power-down and wake-up at every corner, and the power-down current over temperature at ff;
# make -j3 characterise keeps three ngspice runs alive and writes doc/characterisation.csv and doc/wakeup.png
CHARACTERISE := signoff sim benches/characterise.toml -j 1
CHARACTERISE_RUNS := $(foreach length,long short,$(foreach corner,tt ss_cold ff_hot,\
	$(foreach release,after before mid,wake-$(length)-$(corner)-$(release)))) \
	$(addprefix powerdown-,m40 0 27 55 85)

# release from the clock's rising edge, and each power-down with its clock
WAKE_RELEASE_after := 0.5n
WAKE_RELEASE_before := -0.5n
WAKE_RELEASE_mid := 7.8125n
WAKE_LENGTH_short := pdlen=0.3u --at clock_stop=0
WAKE_LENGTH_long := pdlen=10u --at clock_stop=1

characterise: $(CHARACTERISE_RUNS:%=build/characterise/%.log)
	python3 benches/characterise.py --table doc/characterisation.csv --plot doc/wakeup.png $(CHARACTERISE_RUNS:%=build/characterise/%)

# A run that fails or misses a limit goes on, so that the table step names every missing figure.
# Each run's folder is removed first, so that a run that never starts leaves no old figures behind.
build/characterise/wake-%.log: $(COSIM) layout
	@rm -rf build/characterise/wake-$* && mkdir -p build/characterise
	-$(CHARACTERISE) wakeup_sweep --corner $(word 2,$(subst -, ,$*)) --at $(WAKE_LENGTH_$(word 1,$(subst -, ,$*))) \
		--at phase=$(WAKE_RELEASE_$(word 3,$(subst -, ,$*))) --out build/characterise/wake-$* > $@ 2>&1

build/characterise/powerdown-%.log: $(COSIM) layout
	@rm -rf build/characterise/powerdown-$* && mkdir -p build/characterise
	-$(CHARACTERISE) powerdown --corner ff_hot --at temp=$(subst m,-,$*) --out build/characterise/powerdown-$* > $@ 2>&1

# comparator noise from a 1200-decision S-curve beside the noise bench's estimate, about 25 minutes of
# CPU at ff_hot; it reads the drawn CDAC (make layout) and leaves its table in build/scurve-CORNER/spec.
# SCURVE_LEVELS, SCURVE_DECISIONS, SCURVE_PERIOD and SCURVE_HIGH in the environment override the record's.
SCURVE_CORNER ?= ff_hot
SCURVE_JOBS ?= 4
scurve: | build/layout/cdac.gds
	SCURVE_JOBS=$(SCURVE_JOBS) signoff sim benches/scurve.toml noise scurve_record --corner $(SCURVE_CORNER) -j 1 \
		--out build/scurve-$(SCURVE_CORNER) 2>&1 | tee build/scurve-$(SCURVE_CORNER).log

# one model run at one corner, the logic testbench, and the logic through OpenROAD
# signoff takes no single sample, so this runs two draws and the first is the one to read
MODEL_OUT ?= build/model/$(CORNER)
model: layout
	signoff sim signoff/adc.toml model --corner $(CORNER) --samples 2 --out $(MODEL_OUT)

logic:
	signoff sim signoff/adc.toml logic

flow:
	signoff sim signoff/adc.toml logic_flow

# the datasheet's tables and plots from the last whole sign-off (make signoff, or .ci/run)
RUN_NOTE ?= the last sign-off run
datasheet:
	python3 doc/characteristics.py "$(RUN_NOTE)"
	python3 doc/plots.py build/signoff/adc doc

clean:
	rm -rf build
