# ---------------------------------------------------------------------------
# Makefile   Simulation, tests and sign-off of the kakdif channel
# ---------------------------------------------------------------------------

CONFIG  := signoff/kakdif.toml
BENCHES := step margin dim ramp dark tester noise power loop startup
SEED    ?= 7
JOBS    ?= $(shell nproc)
CORNER  ?= tt
VENV    := build/venv
PYTHON  ?= $(if $(wildcard $(VENV)/bin/python3),$(VENV)/bin/python3,python3)
KLAYOUT_TECH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: typ corners mc tester light crossings nodesets sweeps test pytest signoff pending layout ext picture model datasheet clean

# whole channel at typical
typ:
	@mkdir -p build/typ
	@for bench in $(BENCHES); do \
	  signoff sim $(CONFIG) $$bench --corner tt --samples 0 | tee build/typ/$$bench.txt || exit 1; \
	  rm -rf build/typ/$$bench; \
	  cp -r build/signoff/kakdif.sim.$$bench/spec/$$bench/tt build/typ/$$bench; \
	done

# process, supply and temperature
corners:
	@mkdir -p build/corners
	@for bench in $(BENCHES); do \
	  for corner in slow fast; do \
	    signoff sim $(CONFIG) $$bench --corner $$corner --samples 0 | tee build/corners/$$bench.$$corner.txt || exit 1; \
	  done; \
	done

# mismatch at typical
mc:
	@mkdir -p build/mc
	@for bench in step margin ramp tester dark; do \
	  signoff sim $(CONFIG) $$bench -j $(JOBS) --corner tt --samples 20 --seed $(SEED) --out build/mc/$$bench \
	    | tee build/mc/$$bench.txt || exit 1; \
	done

# production procedure at one corner (CORNER=tt|slow|fast)
# The procedure runs even when the simulation fails, so that its own
# message names what the run did not leave.
# The tester testbench starts from the operating point, so the power-up in
# the dark comes from the startup testbench at the same corner.
tester:
	@status=0; \
	signoff sim $(CONFIG) tester --corner $(CORNER) --samples 0 --out build/tester-$(CORNER) || status=1; \
	signoff sim $(CONFIG) startup --corner $(CORNER) --samples 0 --out build/startup-$(CORNER) || status=1; \
	$(PYTHON) -m kakdif.procedure --config $(CONFIG) --corner $(CORNER) \
	  --dir build/tester-$(CORNER)/spec/tester/$(CORNER) \
	  --power-up build/startup-$(CORNER)/spec/startup/$(CORNER)/wave_dark.txt || status=1; \
	exit $$status

# largest light share on p1's well, each corner (LIGHT_FLAGS=--schematic)
light:
	@mkdir -p build
	$(PYTHON) benches/light_share.py $(LIGHT_FLAGS)

# testbenches' starting levels, after a change of the circuit
nodesets:
	$(PYTHON) benches/nodesets.py

# block testbenches at the crossings of the ranges, schematic
crossings:
	$(PYTHON) benches/crossings.py

# tests and sign-off
test: layout model pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests/cases

signoff:
	@status=0; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || status=1; \
	done; \
	exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# drawn core, its own rule figures and its extraction
layout:
	@mkdir -p build/layout
	KLAYOUT_PATH=$(KLAYOUT_TECH) klayout -zz -r layout/kakdif_core.py
	$(PYTHON) layout/rules.py build/layout/kakdif_core.gds

# committed picture of the core, from its generator
picture: layout
	KLAYOUT_PATH=$(KLAYOUT_TECH) klayout -zz -r layout/plot.py

# The channel's configuration simulates the core's schematic (see its
# comment), so the extracted core is run in the core's own step testbench.
ext: layout
	signoff extract signoff/kakdif_core.toml kakdif_core
	signoff sim signoff/kakdif_core.toml core_step --corner tt --samples 0

# Verilog-A model, compiled for a generic CPU
model:
	@mkdir -p build/model
	openvaf --target_cpu generic -o build/model/kakdif.osdi model/kakdif.va

# model sweeps against step size and background, checked against transistors
sweeps: model
	$(PYTHON) benches/sweeps.py

# datasheet from the last sign-off run and the model sweeps (RUN names the run)
datasheet:
	$(PYTHON) -m kakdif.datasheet $(if $(RUN),--run "$(RUN)")

clean:
	rm -rf build
