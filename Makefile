# ------------------------------------------------------------------------------
# Makefile  build, tests and sign-off of Pippin-hold
# ------------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build test unit signoff crossings offset-split clean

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

# The split deck is no row of the specification, so it gets a configuration
# of its own in build/, on top of the macro's.
offset-split:
	mkdir -p build
	printf 'include = "signoff/pippin.toml"\n\n[[bench]]\nname = "offset_split"\ndeck = "benches/offset_split.sp"\n' > build/offset_split.toml
	$(SIGNOFF) sim build/offset_split.toml offset_split --corner tt --schematic

clean:
	rm -rf build
