# aft-clock build and checks

PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
CORNER := tt
JOBS ?=
RELEASE_CELLS := sky130_fd_sc_hd__dfrtp_4 sky130_fd_sc_hd__dfbbp_1 sky130_fd_sc_hd__sdfxtp_1 \
    sky130_fd_sc_hd__edfxtp_1 sky130_fd_sc_hd__dlxtp_1 sky130_fd_sc_hd__dlclkp_4
SAMPLE_CELLS := sky130_fd_sc_hd__dfrtp_4
# cells whose constraint tables come from liberty/meas, made by make measurements; dlxtp_1 joined
# them when a 2-core CI run with six cells was projected past 45 minutes
COMMITTED_CELLS := sky130_fd_sc_hd__dfbbp_1 sky130_fd_sc_hd__sdfxtp_1 sky130_fd_sc_hd__edfxtp_1 \
    sky130_fd_sc_hd__dlxtp_1 sky130_fd_sc_hd__dlclkp_4
EQUATIONS := $(patsubst %,cells/%.eqn,$(RELEASE_CELLS))
JOBS_FLAG := $(if $(JOBS),--jobs $(JOBS),)
EXTRACTED_FLAGS := $(patsubst %,--extracted %,$(RELEASE_CELLS))
COMMITTED_FLAGS := $(patsubst %,--committed %,$(COMMITTED_CELLS))
RECORD_FLAGS := $(patsubst %,--record %,$(COMMITTED_CELLS))

.PHONY: setup pending extract lib measurements test cases signoff unseen study-unseen constraints histograms report dominance verify check clean

$(BIN)/aft-clock: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e '.[test]'
	touch $@

setup: $(BIN)/aft-clock

pending: setup
	$(BIN)/aft-clock studies signoff/pending

# a release cell is characterised from the netlist that signoff simulates; each netlist is
# extracted into a scratch folder and moved into place whole, so a failed extraction keeps the
# earlier one
extract:
	@mkdir -p build/extracted; \
	scratch=$$(mktemp -d build/extracted/.extract.XXXXXX) || exit 1; \
	trap 'rm -rf "$$scratch"' EXIT; \
	for cell in $(RELEASE_CELLS); do \
	    signoff extract signoff/aftclock.toml $$cell --to $$scratch || { echo "make lib: extraction of $$cell failed" >&2; exit 1; }; \
	    test -s $$scratch/$$cell.spice || { echo "make lib: signoff extract wrote no netlist for $$cell" >&2; exit 1; }; \
	    mv -f $$scratch/$$cell.spice build/extracted/$$cell.spice || exit 1; \
	done

lib: setup extract
	$(BIN)/aft-clock characterize --corner $(CORNER) $(JOBS_FLAG) $(EXTRACTED_FLAGS) $(COMMITTED_FLAGS) $(EQUATIONS)

# the full run: bisects the committed cells' constraints and their between points, and rewrites
# liberty/meas
measurements: setup extract
	$(BIN)/aft-clock characterize --corner $(CORNER) $(JOBS_FLAG) $(EXTRACTED_FLAGS) $(RECORD_FLAGS) $(EQUATIONS)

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

# constraint tables against the kit's, and between grid points against bisection: the CI sample's
# afresh, the committed cells' from liberty/meas
constraints: lib
	$(BIN)/aft-clock constraints --corner $(CORNER) $(JOBS_FLAG) $(patsubst %,--sample %,$(SAMPLE_CELLS)) \
	    $(COMMITTED_FLAGS) $(EQUATIONS)

histograms: signoff constraints
	$(BIN)/aft-clock histograms --corner $(CORNER) --constraints build/report/constraints_$(CORNER).json

report: setup
	$(BIN)/aft-clock report --corner $(CORNER) $(EQUATIONS)

# set and reset both asserted on the extracted dfbbp_1, against its equation and the library that
# make lib wrote; not a prerequisite of lib, it reads the library as it stands
dominance: setup
	$(BIN)/aft-clock dominance --corner $(CORNER) --library build/lib/$(CORNER)/aftclock_$(CORNER).lib \
	    --extracted sky130_fd_sc_hd__dfbbp_1 cells/sky130_fd_sc_hd__dfbbp_1.eqn

# every generated condition in ngspice, in each state that it allows and each that it excludes
verify: setup extract
	$(BIN)/aft-clock verify --corner $(CORNER) $(JOBS_FLAG) $(EXTRACTED_FLAGS) $(EQUATIONS)

check: pending lib verify dominance test cases signoff unseen constraints histograms report

clean:
	rm -rf build
