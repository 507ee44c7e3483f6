# aft-clock build and checks

PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
CORNER := tt
JOBS ?=
RELEASE_CELLS := sky130_fd_sc_hd__dfrtp_4
EQUATIONS := $(patsubst %,cells/%.eqn,$(RELEASE_CELLS))
JOBS_FLAG := $(if $(JOBS),--jobs $(JOBS),)

.PHONY: setup lib test cases signoff report check clean

$(BIN)/aft-clock: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e '.[test]'
	touch $@

setup: $(BIN)/aft-clock

lib: setup
	$(BIN)/aft-clock characterize --corner $(CORNER) $(JOBS_FLAG) $(EQUATIONS)

test: setup
	$(BIN)/pytest -q

cases: lib
	$(BIN)/aft-clock cases --corner $(CORNER) studies/review_cases.toml

signoff: lib
	signoff run signoff/aftclock.toml

report: setup
	$(BIN)/aft-clock report --corner $(CORNER) $(EQUATIONS)

check: lib test cases signoff report

clean:
	rm -rf build
