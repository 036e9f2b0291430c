PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
PEER_VENV := .venv-peer
JOBS ?=
VARIANTS ?= R-tt R-ss R-ff L-tt L-ss L-ff SL-tt SL-ss SL-ff
jobs_flag := $(if $(JOBS),--jobs $(JOBS),)
flavour_of = $(firstword $(subst -, ,$(1)))
corner_of = $(lastword $(subst -, ,$(1)))

.PHONY: all setup characterise libraries mapping samples signoff report test clean peer-setup peer

all: report

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e '.[test]'
	touch $@

setup: $(VENV)/installed

characterise: setup
	for variant in $(VARIANTS); do \
	  $(PY) -m obringdelay characterise --flavour $${variant%-*} --corner $${variant#*-} $(jobs_flag) || exit 1; \
	done
	$(MAKE) libraries
	$(PY) -m obringdelay variants $(foreach variant,$(VARIANTS),--variant $(variant))

# one library a flavour and corner from the header and cell fragments, and a sample of INVx2 alone;
# a corner that characterise left out has no header fragment and gets neither
libraries:
	@for variant in $(VARIANTS); do \
	  flavour=$${variant%-*}; corner=$${variant#*-}; folder=build/lib/$$flavour/$$corner; \
	  rm -f $$folder/*.lib $$folder/sample/*.lib; \
	  if [ ! -f $$folder/header/header.lib ]; then echo "$$variant: no library (corner left out)"; continue; fi; \
	  { cat $$folder/header/header.lib $$folder/cells/*.lib; echo "}"; } > $$folder/obringdelay_$${flavour}_$$corner.lib; \
	  mkdir -p $$folder/sample; \
	  { cat $$folder/header/header.lib $$folder/cells/INVx2.lib; echo "}"; } \
	    > $$folder/sample/obringdelay_INVx2_$${flavour}_$$corner.lib; \
	  echo "$$variant: $$folder/obringdelay_$${flavour}_$$corner.lib with $$(ls $$folder/cells | sed 's/\.lib//' | tr '\n' ' ')"; \
	done

# abc maps the small design onto every written library, and equiv proves it equal
mapping: characterise
	$(MAKE) -k $(addprefix mapping-,$(VARIANTS))

mapping-%:
	@flavour=$(call flavour_of,$*); corner=$(call corner_of,$*); lib=build/lib/$$flavour/$$corner/obringdelay_$${flavour}_$$corner.lib; \
	if grep -q '^no_liberty' build/variants/$*.toml; then echo "$*: corner left out, nothing to map"; exit 0; fi; \
	TMPDIR=/tmp LIBERTY=$$lib MAPPING_OUT=build/mapping/$* yosys -q -c synth/map.tcl

# copies the samples just built into liberty/, to be committed
samples:
	@for variant in $(VARIANTS); do \
	  flavour=$${variant%-*}; corner=$${variant#*-}; \
	  sample=build/lib/$$flavour/$$corner/sample/obringdelay_INVx2_$${flavour}_$$corner.lib; \
	  if [ -f $$sample ]; then cp $$sample liberty/; else rm -f liberty/obringdelay_INVx2_$${flavour}_$$corner.lib; fi; \
	done

# every variant runs even when an earlier one fails, and the target fails if any did
signoff: characterise mapping
	$(MAKE) -k $(addprefix signoff-,$(VARIANTS))

# signoff exits 0 on OPEN and PARTIAL too, so only a last line of SIGNOFF PASS counts
signoff-%: setup
	@mkdir -p build
	signoff run signoff/obringdelay.toml -D flavour=$(call flavour_of,$*) -D corners=$(call corner_of,$*) \
	  | tee build/signoff-$*.log
	@tail -n 1 build/signoff-$*.log | grep -q '^SIGNOFF PASS' || { echo "signoff $*: not signed off"; exit 1; }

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
