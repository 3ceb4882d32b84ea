# comet-rx: make lane (the lane at typical, results table and eye plot), make test (all tests)
PYTHON ?= python3
CORNER ?= tt
JOBS ?= 4

.PHONY: all setup gds extract touchstone robust flow crosstalk lane model lane-behavioural test pytest logic jtol signoff channel sizing params trainplots crossed clean

all: test

# Python packages the project imports; the EDA tools (ngspice, iverilog, signoff) are the machine's.
setup:
	$(PYTHON) -m pip install --no-cache-dir -q -r requirements.txt

# The front end's layout (gdstk; the GDS is built, never committed) and its extracted netlist
# (capacitance only, Magic through the sign-off tool), which the lane's runs outside sign-off use.
gds: setup
	$(PYTHON) layout/frontend.py

extract: gds
	signoff extract signoff/frontend.toml frontend

# Views for integrators (committed, generated): the receiver's input at tt, ss, ff from the extracted
# front end and the bench channel as Touchstone files (docs/touchstone), and the return-loss plot
touchstone: extract
	$(PYTHON) -m comet.touchstone

# Robustness (outside CI, judges no row): the interpolator with quadrature error and I/Q imbalance at
# ss, and a 5 % supply step during TRACK in the link model (about 30 CPU-minutes)
robust: extract
	$(PYTHON) -m comet.robust

# The logic through OpenROAD-flow-scripts (sky130hd) to the routed block, as the sign-off's flow bench
# runs it (about 18 CPU-minutes on two threads), then the routed block's PNG
flow:
	$(PYTHON) flow/bench.py
	$${PYTHON_EXE:-python3} flow/plot_routed.py

# The whole transistor lane at one corner (default tt), trained by the logic against the corner's
# link model: prints the figures and writes the eye plot.
lane: setup extract
	$(PYTHON) -m comet.lane --bench lane --corner $(CORNER) --plot docs/plots/eye_$(CORNER).png --table

# The link model at one corner and the logic against it (no transistor lane run).
model: setup extract
	$(PYTHON) -m comet.lane --bench model --corner $(CORNER)

lane-behavioural: setup
	$(PYTHON) -m comet.lane --corner $(CORNER) --behavioural all --frontend schematic

pytest:
	$(PYTHON) -m pytest -q tests

logic:
	$(PYTHON) tb/run_logic.py

# The CDR's jitter tolerance at all six frequencies, tt (outside CI, which runs two of them in the
# logic bench; about 5 CPU-minutes): prints the curve and writes build/jtol/jtol_tt.json
jtol:
	$(PYTHON) tb/run_jtol.py

signoff: gds
	signoff run signoff/frontend.toml
	signoff run signoff/comet_rx.toml

# The test command (.ci/run calls it): unit tests, the front end's GDS, then the two sign-off runs one
# after the other, each with the machine's cores to itself: the lane (its bench `logic` runs the logic
# tests, tb/run_logic.py), then the drawn front end (DRC, LVS, extraction and its row); then the list
# of what is not met yet. More runs than cores cost more CPU-seconds a run (design note "CI's cost
# follows the parallel load"). Each run's last line is its
# verdict; the target fails if either run fails.
test: setup
	$(PYTHON) -m pytest -q tests
	$(PYTHON) layout/frontend.py
	@mkdir -p build
	@signoff run signoff/comet_rx.toml; lane=$$?; \
	  echo "---- signoff run signoff/frontend.toml ----"; \
	  signoff run signoff/frontend.toml; front=$$?; \
	  echo "---- signoff/pending: what is not met or not built yet ----"; \
	  cat signoff/pending; \
	  test $$lane -eq 0 -a $$front -eq 0

# Generators of committed files
channel:
	$(PYTHON) -m channel.fit
	$(PYTHON) channel/plot.py

sizing:
	$(PYTHON) -m comet.sizing

# The logic bench's committed link-model parameter sets, one corner a run (comet/params/<corner>.json)
params: extract
	$(PYTHON) -m comet.paramgen --corner $(CORNER)

# Jitter tolerance, training trace and the ss bathtub (docs/plots)
trainplots:
	$(PYTHON) -m comet.trainplots

# The second lane (the specification's later work; outside CI): two lanes sharing the rail clamp and the
# supply behind the package, the victim with and without the aggressor, at tt and ss (comet.crosstalk;
# each corner's two runs side by side, about two whole lanes each). Figures in docs/crosstalk.md.
crosstalk: setup extract
	$(PYTHON) -m comet.crosstalk --corner tt
	$(PYTHON) -m comet.crosstalk --corner ss

# Crossed corners (outside CI): JOBS runs at a time, about an hour of CPU; writes docs/crossed-corners.md
crossed: setup
	$(PYTHON) -m comet.crossed --jobs $(JOBS)

clean:
	rm -rf build
