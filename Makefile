# bidquadmixer builds and checks

CONFIG  ?= signoff/bidquadmixer.toml
CORNER  ?= tt
VENV    := .venv
PYTHON  ?= python3
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := conversion band_edge s11 s11_transient mismatch model sleep wake_up
BLOCKS  := block_bias block_lo_buffer block_gm block_quad block_load

.PHONY: all venv test pytest layout signoff benches blocks $(BENCHES) $(BLOCKS) layout-png load-offset-300 mismatch-300 mismatch-corners two-tone iip2 band band-plot compression compression-plot crossings wake-up ledger plots touchstone touchstone-check smith-plot pad-cap clean

all: test

# project Python environment, made on first use from requirements.txt
# Every target runs its scripts and signoff's post scripts with this environment's python3 first on PATH.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# tests, then sign-off on every configuration, then the committed Touchstone files against the sign-off's
test: pytest signoff touchstone-check

pytest: venv
	$(PYTHON) -m pytest -v tests

# drawn cells and their pictures
layout: build/gds/bqm_core.gds build/gds/bqm_lo_buffer.gds build/gds/bqm_bias.gds

build/gds/%.gds: layout/%.py layout/draw.py
	$(LAYOUT_PYTHON) layout/$*.py $@

layout-png: build/gds/bqm_core.gds build/gds/bqm_lo_buffer.gds build/gds/bqm_bias.gds layout/plot_core.py
	$(LAYOUT_PYTHON) layout/plot_core.py build/gds/bqm_core.gds doc/bqm_core_layout.png
	$(LAYOUT_PYTHON) layout/plot_core.py build/gds/bqm_lo_buffer.gds doc/bqm_lo_buffer_layout.png 900
	$(LAYOUT_PYTHON) layout/plot_core.py build/gds/bqm_bias.gds doc/bqm_bias_layout.png 900

signoff: venv layout
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

# one bench at one corner while designing
benches: $(BENCHES)

$(BENCHES) $(BLOCKS): venv layout
	signoff sim $(CONFIG) $@ --corner $(CORNER)

blocks: $(BLOCKS)

# datasheet plots from the last sign-off run
plots: venv
	$(PYTHON) doc/plots.py build/signoff/bidquadmixer/spec doc

# RF port as Touchstone files, one s11 run at each corner (make -j3 touchstone)
TOUCHSTONE_CORNERS := tt ss ss_cold ff ff_hot ss_rc_low_hot
TOUCHSTONE_RUN = signoff sim $(CONFIG) s11 --corner {corner} --out build/touchstone-runs/{corner}

touchstone: $(foreach corner,$(TOUCHSTONE_CORNERS),build/touchstone-runs/$(corner).log)
	$(PYTHON) -m bqm.touchstone write doc/touchstone \
	  $(foreach corner,$(TOUCHSTONE_CORNERS),build/touchstone-runs/$(corner)/spec) \
	  --config $(CONFIG) --command "$(TOUCHSTONE_RUN)"

build/touchstone-runs/%.log: FORCE venv layout
	@mkdir -p $(@D)
	$(subst {corner},$*,$(TOUCHSTONE_RUN)) > $@ 2>&1
	@grep -h "^s11 " $@

# the sign-off's s11 runs written afresh into build/touchstone and compared with doc/touchstone
touchstone-check: venv
	$(PYTHON) -m bqm.touchstone check build/signoff/bidquadmixer/spec \
	  --config signoff/bidquadmixer.toml --command "signoff run signoff/bidquadmixer.toml"

# Smith chart from doc/touchstone and the s11_transient runs of a spec folder
SMITH_SPEC ?= build/signoff/bidquadmixer/spec

smith-plot: venv
	$(PYTHON) doc/plots.py --smith $(SMITH_SPEC) doc --config $(CONFIG)

# long runs, recorded in doc/, not part of CI
load-offset-300:
	signoff sim $(CONFIG) block_load_offset --corner tt --samples 300

mismatch-300: venv layout
	signoff sim $(CONFIG) mismatch --corner tt --samples 300 --out build/mismatch-300

# 30 samples at the slow and the fast-hot corner, beside the model's imbalance and offset
MISMATCH_CORNERS := ss ff_hot

mismatch-corners: $(foreach corner,$(MISMATCH_CORNERS),build/mismatch-$(corner).log)

build/mismatch-%.log: FORCE venv layout
	@mkdir -p $(@D)
	signoff sim $(CONFIG) mismatch --corner $* --samples 30 --out build/mismatch-$* > $@ 2>&1
	@grep -h "^mismatch" $@

# two-tone IIP3 on transistors at tt and ss, beside the model's
# Each corner runs its two input levels side by side, so run this target without -j.
TWO_TONE_CORNERS := tt ss

two-tone: $(foreach corner,$(TWO_TONE_CORNERS),build/two_tone-$(corner).log)

build/two_tone-%.log: FORCE venv layout
	@mkdir -p $(@D)
	signoff sim benches/cross_checks.toml two_tone --corner $* --out build/two_tone-$* > $@ 2>&1
	$(PYTHON) -m bqm.two_tone --start 60e-9 --slope build/two_tone-$*/spec/two_tone/*/ >> $@ 2>&1
	@grep -h "^two_tone\|_slope_" $@

# second-order intercept over the 30 sign-off samples at tt, each a pair of runs with the RF reversed,
# with the mismatch-free schematic as the floor and the mismatch-free extracted tree as the layout's own
# figure; the worst and the median sample of each channel are run again at -31 dBm and at 5 ps steps
IIP2_JOBS ?= $(shell nproc)
IIP2_SUMMARY = $(PYTHON) -m bqm.iip2 summary --start 60e-9 --samples build/iip2/samples/spec/iip2 \
  --systematic build/iip2/samples/spec/iip2/tt --floor build/iip2/floor/spec/iip2/tt --checks build/iip2/checks \
  --spiceinit build/iip2/samples/spice/.spiceinit -j $(IIP2_JOBS)

iip2: build/iip2/floor.log build/iip2/samples.log
	$(IIP2_SUMMARY) > build/iip2/summary.log 2>&1; status=$$?; cat build/iip2/summary.log; exit $$status

build/iip2/floor.log: FORCE venv layout
	@mkdir -p $(@D)
	signoff sim benches/cross_checks.toml iip2 --corner tt --samples 0 --schematic --out build/iip2/floor > $@ 2>&1
	@grep -h "^iip2" $@

build/iip2/samples.log: FORCE venv layout | build/iip2/floor.log
	@mkdir -p $(@D)
	signoff sim benches/cross_checks.toml iip2 --corner tt --samples 30 -j $(IIP2_JOBS) --out build/iip2/samples > $@ 2>&1
	@grep -h "^row" $@

# gain across the band at every corner, the LO 20 MHz below the RF (make -j3 band)
BAND_CORNERS := tt ss ss_cold ff ff_hot ss_rc_low_hot
BAND_RF := 1.70e9 1.72e9 1.76e9 1.80e9 1.84e9 1.88e9 1.90e9
BAND_RUNS := $(foreach corner,$(BAND_CORNERS),$(foreach rf,$(BAND_RF),build/band/$(corner)@$(rf).log))

band: $(BAND_RUNS)
	@grep -h "^band_edge" $(BAND_RUNS)

build/band/%.log: FORCE venv layout
	@mkdir -p $(@D)
	signoff sim $(CONFIG) band_edge --corner $(word 1,$(subst @, ,$*)) --at rf_hz=$(word 2,$(subst @, ,$*)) \
	  --at lo_hz=$$($(PYTHON) -c "print($(word 2,$(subst @, ,$*)) - 20e6)") --out build/band/$* > $@ 2>&1

band-plot: venv
	$(PYTHON) doc/plots.py --band build/band doc --config $(CONFIG)

# input 1 dB compression at every corner, the RF stepped in available power (make -j3 compression)
COMPRESSION_CORNERS := tt ss ss_cold ff ff_hot ss_rc_low_hot
COMPRESSION_DBM := -30 -20 -15 -12 -10 -5
COMPRESSION_RUNS := $(foreach corner,$(COMPRESSION_CORNERS),$(foreach level,$(COMPRESSION_DBM),build/compression/$(corner)@$(level).log))

compression: $(COMPRESSION_RUNS)
	@grep -h "^cpu_s" $(COMPRESSION_RUNS)
	$(PYTHON) -m bqm.compression build/compression --corners $(COMPRESSION_CORNERS) --levels $(COMPRESSION_DBM) \
	  --csv build/compression/compression.csv

# The upper levels miss rows such as headroom, so signoff's non-zero exit is taken when the log
# shows a missed row. The reader then checks every run's waveform.
build/compression/%.log: FORCE venv layout
	@mkdir -p $(@D)
	/usr/bin/time -f "cpu_s $* = %U user %S system" signoff sim $(CONFIG) conversion --corner $(word 1,$(subst @, ,$*)) \
	  --at prf_dbm=$(word 2,$(subst @, ,$*)) --out build/compression/$* > $@ 2>&1 || grep -q "^row [a-z0-9_]*, missed:" $@

compression-plot: venv
	$(PYTHON) doc/plots.py --compression build/compression/compression.csv doc --config $(CONFIG)

# wake-up at every corner, recorded in the datasheet (make -j6 wake-up); CI runs the slowest corner alone
WAKE_CORNERS := tt ss ss_cold ff ff_hot ss_rc_low_hot

wake-up: $(foreach corner,$(WAKE_CORNERS),build/wake_up/$(corner).log)
	@grep -h "^wake_up" $^

build/wake_up/%.log: FORCE venv layout
	@mkdir -p $(@D)
	signoff sim $(CONFIG) wake_up --corner $* --out build/wake_up/$* > $@ 2>&1

# CPU ledger of CI in conversion runs: each bench alone at tt, one after another (make ledger)
ledger: venv layout
	$(PYTHON) -m bqm.ledger --out build/ledger

# crossings of the specification's ranges that no locked corner holds (make -j8 crossings)
CROSSINGS := ss_rc_low_hot ss_rc_low_cold ff_rc_high_hot ff_rc_high_cold tt_low_hot tt_low_cold
CROSSING_RUNS := $(foreach corner,$(CROSSINGS),$(foreach bench,$(BLOCKS) conversion s11,build/crossings/$(bench)@$(corner).log))

crossings: $(CROSSING_RUNS)
	@grep -h "^[a-z_]* [a-z_]*:" $(CROSSING_RUNS)

build/crossings/%.log: FORCE venv layout
	@mkdir -p $(@D)
	signoff sim benches/crossings.toml $(word 1,$(subst @, ,$*)) --corner $(word 2,$(subst @, ,$*)) --out build/crossings/$* > $@ 2>&1

# input match against the pad capacitance of each RF pin at the worst S11 corner and at tt, then the
# gate coil that restores it at 150 fF a pin
# Each sweep runs three points side by side, and the coil sweep waits for the other so that no more run at once.
PAD_CORNERS := ff_hot,tt
PAD_CAP := 0,50f,100f,150f,200f,250f,300f
PAD_COIL_CAP := 150f
PAD_COIL := 8.2n,8.3n,8.4n,8.5n,8.6n,8.7n,8.8n,8.9n,9.0n,9.1n,9.2n,9.3n,9.4n

pad-cap: build/pad_cap/cap.log build/pad_cap/coil.log
	$(PYTHON) -m bqm.pad_cap build/pad_cap/cap/spec/s11_pad build/pad_cap/coil/spec/s11_pad --coil-cap $(PAD_COIL_CAP)

build/pad_cap/cap.log: FORCE venv layout
	@mkdir -p $(@D)
	signoff sim benches/cross_checks.toml s11_pad --corner $(PAD_CORNERS) --at cpad=$(PAD_CAP) --at lg=8.2n \
	  -j 3 --out build/pad_cap/cap > $@ 2>&1

build/pad_cap/coil.log: FORCE venv layout | build/pad_cap/cap.log
	@mkdir -p $(@D)
	signoff sim benches/cross_checks.toml s11_pad --corner $(PAD_CORNERS) --at cpad=$(PAD_COIL_CAP) --at lg=$(PAD_COIL) \
	  -j 3 --out build/pad_cap/coil > $@ 2>&1

FORCE:

clean:
	rm -rf build
