PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
JOBS ?=
VARIANTS ?= R-tt R-ss R-ff L-tt L-ss L-ff SL-tt SL-ss SL-ff
jobs_flag := $(if $(JOBS),--jobs $(JOBS),)
flavour_of = $(firstword $(subst -, ,$(1)))
corner_of = $(lastword $(subst -, ,$(1)))

.PHONY: all setup characterise signoff report test clean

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

# every variant runs even when an earlier one fails, and the target fails if any did
signoff: characterise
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

clean:
	rm -rf build
