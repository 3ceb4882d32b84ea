# comet-rx: make lane (the lane at typical, results table and eye plot), make test (all tests)
PYTHON ?= python3
CORNER ?= tt

.PHONY: all setup lane model lane-behavioural test pytest logic signoff channel sizing params trainplots crossed clean

all: test

# Python packages the project imports; the EDA tools (ngspice, iverilog, signoff) are the machine's.
setup:
	$(PYTHON) -m pip install --no-cache-dir -q -r requirements.txt

# The whole transistor lane at one corner (default tt), trained by the logic against the corner's
# link model: prints the figures and writes the eye plot.
lane: setup
	$(PYTHON) -m comet.lane --bench lane --corner $(CORNER) --plot docs/plots/eye_$(CORNER).png --table

# The link model at one corner and the logic against it (no transistor lane run).
model: setup
	$(PYTHON) -m comet.lane --bench model --corner $(CORNER)

lane-behavioural: setup
	$(PYTHON) -m comet.lane --corner $(CORNER) --behavioural all

pytest:
	$(PYTHON) -m pytest -q tests

logic:
	$(PYTHON) tb/run_logic.py

signoff:
	signoff run signoff/comet_rx.toml

# The test command (.ci/run calls it): unit tests, then the sign-off run (its bench `logic` runs the
# logic tests, tb/run_logic.py), then the list of what is not met yet.
test: setup
	$(PYTHON) -m pytest -q tests
	signoff run signoff/comet_rx.toml
	@echo "---- signoff/pending: what is not met or not built yet ----"
	@cat signoff/pending

# Generators of committed files
channel:
	$(PYTHON) -m channel.fit
	$(PYTHON) channel/plot.py

sizing:
	$(PYTHON) -m comet.sizing

# The logic bench's committed link-model parameter sets, one corner a run (comet/params/<corner>.json)
params:
	$(PYTHON) -m comet.paramgen --corner $(CORNER)

# Jitter tolerance, training trace and the ss bathtub (docs/plots)
trainplots:
	$(PYTHON) -m comet.trainplots

# Crossed corners (outside CI): one ngspice at a time, about an hour; writes docs/crossed-corners.md
crossed: setup
	$(PYTHON) -m comet.crossed

clean:
	rm -rf build
