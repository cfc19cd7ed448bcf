# ------------------------------------------------------------------------------
# Makefile  build, tests and sign-off of Pippin-hold
# ------------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build test unit signoff crossings trim-corners clean

# ---------------------------------------------------------------- main job
all: build
	$(SIGNOFF) sim signoff/pippin.toml function --corner tt

# ---------------------------------------------------------------- generated views
build: build/gen/pippin_trim.spice

build/gen/pippin_trim.spice: tools/trim_netlist.py
	mkdir -p build/gen
	$(PYTHON) tools/trim_netlist.py $@

# ---------------------------------------------------------------- checks
test: build unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@set -e; for config in $(CONFIGS); do \
	  echo "== $(SIGNOFF) run $$config"; \
	  $(SIGNOFF) run $$config; \
	done

# ---------------------------------------------------------------- outside CI
crossings:
	$(SIGNOFF) sim runs/crossings.toml gm loop settle droop function startup sampler_stress

# trimmed offset and trim steps under mismatch at the skewed corners
trim-corners:
	$(SIGNOFF) sim signoff/pippin.toml trim --corner sf_cold --samples 20 -j 2 --out build/signoff/trim_sf_cold
	$(SIGNOFF) sim signoff/pippin.toml trim --corner fs_hot --samples 20 -j 2 --out build/signoff/trim_fs_hot

clean:
	rm -rf build
