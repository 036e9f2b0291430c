PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
PEER_VENV := .venv-peer
JOBS ?=
ASAP7_VARIANTS ?= R-tt R-ss R-ff L-tt L-ss L-ff SL-tt SL-ss SL-ff
SKY130HD_VARIANTS ?= sky130hd-tt_025C_1v80 sky130hd-ss_100C_1v60 sky130hd-ff_n40C_1v95
VARIANTS ?= $(ASAP7_VARIANTS) $(SKY130HD_VARIANTS)
jobs_flag := $(if $(JOBS),--jobs $(JOBS),)
flavour_of = $(firstword $(subst -, ,$(1)))
corner_of = $(lastword $(subst -, ,$(1)))
# the sky130 inverters have a configuration of their own, and abc cannot map a library of inverters alone
sky130hd = $(filter sky130hd-%,$(1))
signoff_args = $(if $(call sky130hd,$(1)),signoff/sky130hd.toml -D corners=$(call corner_of,$(1)),\
  signoff/obringdelay.toml -D flavour=$(call flavour_of,$(1)) -D corners=$(call corner_of,$(1)))
mapping_script = $(if $(call sky130hd,$(1)),synth/map_inverters.tcl,synth/map.tcl)

.PHONY: all setup characterise libraries mapping samples signoff report test clean peer-setup peer

all: report

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e '.[test]'
	touch $@

setup: $(VENV)/installed

# with -j the variants run side by side, which keeps both cores of a small machine busy through each variant's
# fits and single sessions
characterise: setup
	$(MAKE) $(addprefix characterise-,$(VARIANTS))
	$(MAKE) libraries
	$(PY) -m obringdelay variants $(foreach variant,$(VARIANTS),--variant $(variant))

characterise-%: setup
	$(PY) -m obringdelay characterise --flavour $(call flavour_of,$*) --corner $(call corner_of,$*) $(jobs_flag)

# one library a flavour and corner from the header and cell fragments, and a sample of the kit's inverter alone,
# which the header folder names; a corner that characterise left out has no header fragment and gets neither
libraries:
	@for variant in $(VARIANTS); do \
	  flavour=$${variant%-*}; corner=$${variant#*-}; folder=build/lib/$$flavour/$$corner; \
	  rm -f $$folder/*.lib $$folder/sample/*.lib; \
	  if [ ! -f $$folder/header/header.lib ]; then echo "$$variant: no library (corner left out)"; continue; fi; \
	  sample=$$(cat $$folder/header/sample) || exit 1; \
	  { cat $$folder/header/header.lib $$folder/cells/*.lib; echo "}"; } > $$folder/obringdelay_$${flavour}_$$corner.lib; \
	  mkdir -p $$folder/sample; \
	  { cat $$folder/header/header.lib $$folder/cells/$$sample.lib; echo "}"; } \
	    > $$folder/sample/obringdelay_$${sample}_$${flavour}_$$corner.lib; \
	  echo "$$variant: $$folder/obringdelay_$${flavour}_$$corner.lib with $$(ls $$folder/cells | sed 's/\.lib//' | tr '\n' ' ')"; \
	done

# abc maps the small design onto every written library, and equiv proves it equal
mapping: characterise
	$(MAKE) -k $(addprefix mapping-,$(VARIANTS))

mapping-%:
	@flavour=$(call flavour_of,$*); corner=$(call corner_of,$*); lib=build/lib/$$flavour/$$corner/obringdelay_$${flavour}_$$corner.lib; \
	if grep -q '^no_liberty' build/variants/$*.toml; then echo "$*: corner left out, nothing to map"; exit 0; fi; \
	TMPDIR=/tmp LIBERTY=$$lib MAPPING_OUT=build/mapping/$* yosys -q -c $(call mapping_script,$*)

# copies the samples just built into liberty/, to be committed
samples:
	@for variant in $(VARIANTS); do \
	  flavour=$${variant%-*}; corner=$${variant#*-}; \
	  rm -f liberty/obringdelay_*_$${flavour}_$$corner.lib; \
	  cp build/lib/$$flavour/$$corner/sample/*.lib liberty/ 2>/dev/null || true; \
	done

# every variant runs even when an earlier one fails, and the target fails if any did
signoff: characterise mapping
	$(MAKE) -k $(addprefix signoff-,$(VARIANTS))

# signoff exits 0 on OPEN and PARTIAL too, so only a last line of SIGNOFF PASS counts; a corner left out of a
# configuration without benches has nothing for signoff to judge, and stands in signoff/pending instead
signoff-%: setup
	@mkdir -p build
	@if grep -q '^no_liberty' build/variants/$*.toml && ! grep -q '^\[\[bench\]\]' $(word 1,$(call signoff_args,$*)); then \
	  echo "$*: not signed off: the corner is left out and its configuration has no bench, so signoff has"; \
	  echo "$*: nothing to judge; signoff/pending gives plan:corner:$* with its measured error"; \
	  grep -q "^plan:corner:$* " signoff/pending || { echo "$*: plan:corner:$* is not in signoff/pending"; exit 1; }; \
	else \
	  echo "signoff run $(call signoff_args,$*)"; \
	  signoff run $(call signoff_args,$*) | tee build/signoff-$*.log; \
	  tail -n 1 build/signoff-$*.log | grep -q '^SIGNOFF PASS' || { echo "signoff $*: not signed off"; exit 1; }; \
	fi

report: signoff
	$(PY) -m obringdelay report $(foreach variant,$(VARIANTS),--variant $(variant))

test: setup
	$(PY) -m pytest -q

# charlib pins numpy below 2, so it has an environment of its own
$(PEER_VENV)/installed:
	$(PYTHON) -m venv $(PEER_VENV)
	$(PEER_VENV)/bin/python -m pip install --quiet --upgrade pip
	$(PEER_VENV)/bin/python -m pip install --quiet CharLib==1.0.0 PySpice==1.5
	touch $@

peer-setup: $(PEER_VENV)/installed

# charlib on INVx2 and NAND2xp5 at R tt in both simulator modes, which CI never runs
peer: setup peer-setup
	$(PY) -m obringdelay peer --flavour R --corner tt --cell INVx2 --cell NAND2xp5 --python $(PEER_VENV)/bin/python

clean:
	rm -rf build
