# Nitrel build and checks

VENV := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PIP_CACHE_DIR := $(CURDIR)/build/pip-cache
export PYTHONDONTWRITEBYTECODE := 1

CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all sim test check crossings p1db pkgtone venv clean layout layout-png touchstone plots cpu

all: check

# Python packages the project imports
$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

venv: $(VENV)/.installed

# Whole amplifier at the typical corner, nominal (no mismatch samples): S-parameters, the
# tone transient, supply current; each bench's table at the end
SIM_BENCHES := sp tran idd
sim: venv layout
	@for bench in $(SIM_BENCHES); do \
		echo "== sim: bench $$bench at tt, starting"; \
		start=$$(date +%s); \
		signoff sim signoff/nitrel.toml $$bench --corner tt --samples 0 || exit 1; \
		echo "== sim: bench $$bench at tt, done in $$(( $$(date +%s) - start )) s"; \
	done; \
	for bench in $(SIM_BENCHES); do \
		echo; echo "== sim: table of bench $$bench (build/signoff/nitrel.sim.$$bench/spec/table.md)"; \
		cat build/signoff/nitrel.sim.$$bench/spec/table.md || exit 1; \
	done

# Drawn output core: GDS and the wiring resistances for bench wires, in build/layout/
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout:
	rm -rf build/layout
	mkdir -p build
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/nitrel_out.tcl > build/layout.log 2>&1 || { tail -20 build/layout.log; exit 1; }
	@grep '^nitrel_out:' build/layout.log
	@test -s build/layout/nitrel_out.gds && test -s build/layout/wires.txt

# The committed PNG of the layout (generated), with a Python that has the klayout module
layout-png: layout
	$(PYTHON_EXE) layout/plot_layout.py

# Tests of the measurement code
test: venv
	$(PYTHON) -m pytest -v -p no:cacheprovider tests

# Tests, then sign-off of every configuration; OPEN passes only with every miss listed
check: test layout
	@status=0; \
	for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; \
	cat signoff/pending; \
	exit $$status

# Outside CI, before the corners count as closed: every bench of the sign-off configuration
# and the transistors' P1dB sweep once at each crossing (crossings/nitrel_crossings.toml),
# and bench late_iref at each corner of the configuration; WORKERS runs side by side, one
# core each, a line printed as each run starts and ends. Writes doc/crossings.md; exit
# status 1 if a run failed or could not be read, 2 if a row or the P1dB comparison missed.
# Not part of check. A subset writes build/crossings/partial.md only:
# make crossings WORKERS=3 CROSSINGS="--benches bias,sp --corners x_ff_cold_rcl"
WORKERS ?= 4
crossings: venv layout
	python3 crossings/run.py --workers $(WORKERS) $(CROSSINGS)

# The amplifier's S-parameters for system simulation, each range and corner, in
# build/touchstone/: the three-port (.s3p) and the differential-input two-port (.s2p)
touchstone: venv layout
	python3 touchstone/run.py

# Datasheet plots and results from a sign-off run: make plots RUN="run D" SIGNOFF=build/signoff/nitrel
# Needs the run's model figures and build/p1db (make p1db); PARTS="gain results" makes only those.
# PARTS="figures" (the small-signal and current figures at each corner) reads values.csv alone;
# PARTS="trim" (the tuning trim's table and doc/nitrel_trim.png) reads bench trim's
# spec/trim/CORNER/trim.json at each corner and values.csv.
SIGNOFF ?= build/signoff/nitrel
plots: venv
	@test -n "$(RUN)" || { echo 'make plots needs the run'"'"'s name, e.g. make plots RUN="run D"'; exit 2; }
	$(PYTHON) doc/plots.py --run "$(RUN)" --signoff $(SIGNOFF) $(PARTS)

# Outside CI: the transistors' power sweep at the corners of the sign-off configuration
# against the model's P1dB, the core extracted; writes build/p1db/CORNER.json and
# doc/p1db.md. Not part of check.
p1db: venv layout
	python3 p1db/run.py

# Outside CI: the tone gain lost to a 1 nH bond on rfgnd, at the five corners of the
# sign-off configuration; writes doc/pkgtone.md (a printed figure, no limit)
CORNERS := tt,ss_hot,ss_cold,ff_cold,ss_hot_rch
pkgtone: venv layout
	@echo "== pkgtone: bench pkgtone at $(CORNERS), starting"
	signoff sim package/nitrel_pkgtone.toml pkgtone --corner $(CORNERS) --samples 0
	@echo "== pkgtone: done"
	@{ echo "# Nitrel: gain lost to rfgnd's bond"; echo; \
	   echo "Written by \`make pkgtone\` (package/nitrel_pkgtone.toml) on $$(date -u '+%Y-%m-%d %H:%M') UTC, commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- cells layout benches || echo ' with uncommitted changes'); outside CI. The figure is printed only."; \
	   echo; cat build/signoff/nitrel_pkgtone.sim.pkgtone/spec/table.md; } > doc/pkgtone.md
	@echo "== pkgtone: wrote doc/pkgtone.md"

# The CPU table of the benches (doc/cpu.md) from a sign-off run's folders:
# make cpu RUN="run F" CI_LOG=build/ci.log (the log of .ci/run for the same run, optional)
cpu: venv
	@test -n "$(RUN)" || { echo 'make cpu needs the run'"'"'s name, e.g. make cpu RUN="run F"'; exit 2; }
	$(PYTHON) doc/cpu.py --run "$(RUN)" $(if $(CI_LOG),--ci-log $(CI_LOG)) build/signoff/nitrel build/signoff/nitrel_out

clean:
	rm -rf build
