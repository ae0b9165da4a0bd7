# gavotte-mdll: the user's verbs.
#   make          set up, draw the pump, run the loop bench at CORNER (default tt) and print its
#                 figures and the rows it missed; fails only when the run itself cannot complete
#   make test     set up, then run the measurement tests (pytest)
#   make layout   draw the charge pump (build/layout/cp.gds); make plots redraws its PNG
#   make signoff  draw the pump, then every configuration in signoff/, whole (what CI runs after `make test`)
#   make BENCH    one bench at CORNER (default tt): ring pump pumptran deadzone div bias outbuf pfd
#                 pfdearly pumpstart inject model logic
#   make sweeps   the whole ALIGN-release and REF-offset sweeps at every corner (hours; outside CI)
#   make loop80   the transistor loop with an 80 MHz reference at CORNER (outside CI)
#   make acquire  the transistor MDLL from the logic's start through ALIGN to lock at
#                 ACQUIRE_CORNER (default ss; outside CI), results in doc/notes/acquire.md
#   make dj-halfstep   the loop at tt with its transistor runs at 400 steps a ring cycle (outside CI)
#   make crossings     each block's shortest bench and the model at the crossings (outside CI),
#                 results recorded in doc/notes/crossings.md
#   make behavioural   the behavioural loop deck (judged by no row)
#   make flow     the logic through the stock OpenROAD flow into build/flow, with its figures
SHELL := /bin/bash
# Magic (the pump's extraction) segfaults with HOME unset; an empty folder serves
# (doc/notes/ci-magic-home.md)
ifndef HOME
export HOME := $(shell mktemp -d)
endif
PYTHON ?= python3
CORNER ?= tt
CONFIG := signoff/gavotte.toml
BENCHES := ring pump pumptran deadzone div bias outbuf pfd pfdearly pumpstart inject model logic

.PHONY: all setup test signoff loop loop80 acquire dj-halfstep sweeps crossings behavioural layout plots flow $(BENCHES) clean

# The main job. A missed row is a result, printed with the others; the job fails only when the
# run could not complete (signoff failed with no row judged, or a row read no value).
MAIN_OUT := build/main/loop_$(CORNER)
all: setup layout
	@mkdir -p build/main; rm -rf $(MAIN_OUT)
	@echo "== loop bench at $(CORNER), about 47 minutes at tt on 8 cores, run mk2 (run folder $(MAIN_OUT))"
	@signoff sim $(CONFIG) loop --corner $(CORNER) --out $(MAIN_OUT) 2>&1 | tee $(MAIN_OUT).log; \
	status=$${PIPESTATUS[0]}; \
	judged=$$(grep -c '^row ' $(MAIN_OUT).log); \
	unread=$$(grep -c '^row [^,]*, not measured' $(MAIN_OUT).log); \
	missed=$$(grep '^row [^,]*, missed' $(MAIN_OUT).log | sed 's/^row \([^,]*\),.*/\1/' | tr '\n' ' '); \
	echo "== rows judged: $$judged; missed: $${missed:-none}; not measured: $$unread"; \
	if [ "$$status" -ne 0 ] && { [ "$$judged" -eq 0 ] || [ "$$unread" -ne 0 ]; }; then \
	  echo "== the loop run did not complete (signoff exit $$status)" >&2; exit 1; fi

# Installs what the project imports; the EDA tools (ngspice, signoff) come with the machine
# and are checked, not installed.
setup:
	@for t in ngspice signoff iverilog vvp; do command -v $$t >/dev/null || { echo "missing tool: $$t" >&2; exit 1; }; done
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

test: setup
	$(PYTHON) -m pytest -q tests

loop: setup layout
	signoff sim $(CONFIG) loop --corner $(CORNER)

loop80: setup layout
	LOOP_FREF_HZ=80e6 signoff sim $(CONFIG) loop --corner $(CORNER) --out build/loop80/$(CORNER)

# One deck of about 0.75 us at 200 steps a ring cycle, after the band search's decks
ACQUIRE_CORNER ?= ss
acquire: setup layout
	signoff sim signoff/acquire/acquire.toml acquire --corner $(ACQUIRE_CORNER) -j 1 --out build/acquire/$(ACQUIRE_CORNER)

dj-halfstep: setup layout
	LOOP_DJ_STEPS=400 signoff sim $(CONFIG) loop --corner tt --out build/dj-halfstep

# The whole sweeps run in slices that each fit the bench's time-out: 34 scenario decks a corner
# (the offset sweep at two settings, ALIGN releases from 16 states at two), two to a slice.
SWEEP_SLICES := 17
sweeps: setup layout
	@for c in tt ss ff; do \
	  for k in $$(seq 1 $(SWEEP_SLICES)); do GAVOTTE_SWEEP=full:$$k/$(SWEEP_SLICES) signoff sim $(CONFIG) inject --corner $$c -j 1 --out build/sweeps/inject_$${c}_$$k || exit 1; done; \
	done

# Each block's shortest bench, and the model, at the four crossings of signoff/crossings/,
# one simulation a core, the longest first; the record is rewritten from the run folders.
CROSSINGS_CONFIG := signoff/crossings/crossings.toml
CROSSING_CORNERS := ss_cold ff_hot ss_fast_passives ff_slow_passives
CROSSING_BENCHES := div ring model pump deadzone pfd outbuf bias
crossings: setup layout
	@rm -rf build/crossings; mkdir -p build/crossings
	@for b in $(CROSSING_BENCHES); do for c in $(CROSSING_CORNERS); do echo "$$c $$b"; done; done | \
	  xargs -P $(CORES) -L 1 bash -c 'echo "== crossings: $$1 at $$0"; \
	    signoff sim $(CROSSINGS_CONFIG) $$1 --corner $$0 -j 1 --out build/crossings/$$0_$$1 \
	      > build/crossings/$$0_$$1.log 2>&1; echo "== crossings: $$1 at $$0 ended, exit $$?"'
	$(PYTHON) doc/notes/crossings.py build/crossings > doc/notes/crossings.md
	@echo "== crossings: recorded in doc/notes/crossings.md"

$(BENCHES): setup layout
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# The drawn charge pump, build/layout/cp.gds
PYTHON_EXE ?= python3
layout: setup
	$(PYTHON_EXE) layout/cp.py

# The layout plot for the datasheet, doc/plots/cp_layout.png (committed)
plots: layout
	$(PYTHON_EXE) layout/plot.py

behavioural:
	mkdir -p build/behavioural
	ngspice -b benches/loop_behavioural.sp

# Work folder build/flow; FLOW_CORES sets OpenROAD's threads (default 1)
flow:
	@for t in make yosys openroad; do command -v $$t >/dev/null || { echo "missing tool: $$t" >&2; exit 1; }; done
	$(PYTHON) flow/run.py

# Simulations at once: the main and side configurations together take no more slots than the
# machine has cores, at most eight for the main one, and one for each 2.5 GB of available memory.
# The largest runs hold about 1 GB of ngspice a deck and up to three decks (loop, model), so
# eight runs stay under 20 GB together (doc/notes/ci-time.md).
# The pump's own configuration (its extraction, LVS, charge bench and layout fault, about ten
# CPU-minutes) runs beside the MDLL's on SIDE_JOBS slots, its output printed once both have ended.
CORES := $(shell nproc)
SIDE_JOBS ?= 1
SIGNOFF_JOBS ?= $(shell awk -v cores=$(CORES) -v side=$(SIDE_JOBS) '/^MemAvailable/ {j = int($$2 / 2500000); c = cores - side; if (c > 8) c = 8; if (j > c) j = c; print (j < 1) ? 1 : j}' /proc/meminfo)
SIGNOFF_MAIN := signoff/gavotte.toml
SIGNOFF_SIDE := $(filter-out $(SIGNOFF_MAIN) %.limits.toml,$(wildcard signoff/*.toml))
signoff: setup layout
	@mkdir -p build; rc=0; pids=""; \
	for c in $(SIGNOFF_SIDE); do \
	  signoff run -j $(SIDE_JOBS) $$c > build/$$(basename $$c .toml).signoff.log 2>&1 & pids="$$pids $$!"; done; \
	echo "== signoff run $(SIGNOFF_MAIN)"; signoff run -j $(SIGNOFF_JOBS) $(SIGNOFF_MAIN) || rc=1; \
	for p in $$pids; do wait $$p || rc=1; done; \
	for c in $(SIGNOFF_SIDE); do \
	  echo "== signoff run $$c (beside the one above)"; cat build/$$(basename $$c .toml).signoff.log; done; \
	exit $$rc

clean:
	rm -rf build
