PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
JOBS ?=
CORNER := tt
FLAVOURS := R L SL
SIGNOFF_FLAVOURS := R SL
jobs_flag := $(if $(JOBS),--jobs $(JOBS),)

.PHONY: all setup characterise signoff report test clean

all: report

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e '.[test]'
	touch $@

setup: $(VENV)/installed

characterise: setup
	for flavour in $(FLAVOURS); do \
	  $(PY) -m obringdelay characterise --flavour $$flavour --corner $(CORNER) $(jobs_flag) || exit 1; \
	done

# every variant runs even when an earlier one fails, and the target fails if any did
signoff: characterise
	status=0; \
	for flavour in $(SIGNOFF_FLAVOURS); do \
	  signoff run signoff/obringdelay.toml -D flavour=$$flavour -D corners=$(CORNER) || status=1; \
	done; \
	exit $$status

report: signoff
	$(PY) -m obringdelay report $(foreach flavour,$(SIGNOFF_FLAVOURS),--variant $(flavour)-$(CORNER))

test: setup
	$(PY) -m pytest -q

clean:
	rm -rf build
