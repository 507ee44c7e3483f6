# aft-clock build and checks

PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
CORNER := tt
JOBS ?=
RELEASE_CELLS := sky130_fd_sc_hd__dfrtp_4
SAMPLE_CELLS := sky130_fd_sc_hd__dfrtp_4
EQUATIONS := $(patsubst %,cells/%.eqn,$(RELEASE_CELLS))
JOBS_FLAG := $(if $(JOBS),--jobs $(JOBS),)
EXTRACTED_FLAGS := $(patsubst %,--extracted %,$(RELEASE_CELLS))

.PHONY: setup pending extract lib test cases signoff unseen study-unseen constraints histograms report check clean

$(BIN)/aft-clock: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e '.[test]'
	touch $@

setup: $(BIN)/aft-clock

pending: setup
	$(BIN)/aft-clock studies signoff/pending

# a release cell is characterised from the netlist that signoff simulates
extract:
	@for cell in $(RELEASE_CELLS); do \
	    rm -f build/extracted/$$cell.spice; \
	    signoff extract signoff/aftclock.toml $$cell || { echo "make lib: extraction of $$cell failed" >&2; exit 1; }; \
	    test -s build/extracted/$$cell.spice || { echo "make lib: signoff extract wrote no netlist for $$cell" >&2; exit 1; }; \
	done

lib: setup extract
	$(BIN)/aft-clock characterize --corner $(CORNER) $(JOBS_FLAG) $(EXTRACTED_FLAGS) $(EQUATIONS)

test: setup
	$(BIN)/pytest -q

cases: lib
	$(BIN)/aft-clock cases --corner $(CORNER) studies/review_cases.toml

signoff: lib
	signoff run signoff/aftclock.toml

# the surrogate against direct ngspice at the study's points, and at the grid points that the
# sign-off run simulated
unseen: signoff
	$(BIN)/aft-clock unseen --corner $(CORNER) $(JOBS_FLAG) --signoff build/signoff/aftclock/report.json \
	    studies/unseen/points.toml $(EQUATIONS)

# the same study alone, on what make lib built
study-unseen: lib
	$(BIN)/aft-clock unseen --corner $(CORNER) $(JOBS_FLAG) studies/unseen/points.toml $(EQUATIONS)

# constraint tables against the kit's, and the CI sample's between grid points against bisection
constraints: lib
	$(BIN)/aft-clock constraints --corner $(CORNER) $(JOBS_FLAG) $(patsubst %,--sample %,$(SAMPLE_CELLS)) $(EQUATIONS)

histograms: signoff constraints
	$(BIN)/aft-clock histograms --corner $(CORNER) --constraints build/report/constraints_$(CORNER).json

report: setup
	$(BIN)/aft-clock report --corner $(CORNER) $(EQUATIONS)

check: pending lib test cases signoff unseen constraints histograms report

clean:
	rm -rf build
