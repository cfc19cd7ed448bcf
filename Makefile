# ------------------------------------------------------------------------------
# Makefile  build, tests and sign-off of Pippin-hold
# ------------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build layout layout-png test unit signoff crossings trim-corners offset-split noise zener-loop clean

# ---------------------------------------------------------------- main job
all: build
	$(SIGNOFF) sim signoff/pippin.toml function --corner tt

# ---------------------------------------------------------------- generated views
build: build/gen/pippin_trim.spice layout

build/gen/pippin_trim.spice: tools/trim_netlist.py
	mkdir -p build/gen
	$(PYTHON) tools/trim_netlist.py $@

# ---------------------------------------------------------------- layout
MAGIC   ?= magic
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
BLOCKS  := pippin_inp pippin_bias pippin_sum pippin_trim pippin_out pippin_range pippin_sampler

layout: $(BLOCKS:%=build/gds/%.gds) build/gds/pippin_sh.gds build/lef/pippin_sh.lef

# The top cell reads the leaves' GDS, and its script writes the LEF as well.
build/gds/pippin_sh.gds: layout/pippin_sh.tcl layout/pippin_draw.tcl $(BLOCKS:%=build/gds/%.gds)
	rm -f $@ build/lef/pippin_sh.lef
	mkdir -p build/log
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null > build/log/pippin_sh.magic.log 2>&1
	test -s $@ || { tail -20 build/log/pippin_sh.magic.log; exit 1; }

build/lef/pippin_sh.lef: build/gds/pippin_sh.gds
	test -s $@

# Magic exits 0 after a script error, so a missing GDS is the only sign of one.
build/gds/%.gds: layout/%.tcl layout/pippin_draw.tcl
	rm -f $@
	mkdir -p build/log
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null > build/log/$*.magic.log 2>&1
	test -s $@ || { tail -20 build/log/$*.magic.log; exit 1; }

layout-png: $(BLOCKS:%=doc/img/%.png) doc/img/pippin_sh.png

doc/img/%.png: build/gds/%.gds tools/layout_png.py
	$(PYTHON) tools/layout_png.py $< $@

# ---------------------------------------------------------------- datasheet plots
PLOT_RUN ?= build/signoff/pippin

.PHONY: plots
plots: layout-png
	$(PYTHON) tools/plots.py $(PLOT_RUN) doc/img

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
crossings: layout
	$(SIGNOFF) sim runs/crossings.toml gm loop settle droop function startup sampler_stress \
	  range12_function range12_settle kick range12_kick range_change kick_crossover

# trimmed offset and trim steps under mismatch at the slow and skewed corners
trim-corners: trim-ss_cold trim-sf_cold trim-fs_hot

# A missed row fails the target, after its figures are printed.
trim-%: build
	@status=0; \
	$(SIGNOFF) sim signoff/pippin.toml trim --corner $* --samples 20 -j 4 --out build/signoff/trim_$* \
	  > build/trim_$*.log 2>&1 || status=$$?; \
	grep -E '^(trim|row)' build/trim_$*.log; \
	exit $$status

offset-split: layout
	$(SIGNOFF) sim runs/offset_split.toml offset_split --corner tt --schematic

# integrated output noise of the buffer, 100 Hz to 100 MHz, at one corner
CORNER ?= tt

noise: build
	$(SIGNOFF) sim runs/noise.toml noise --corner $(CORNER)

zener-loop:
	$(PYTHON) tools/zener_loop.py

clean:
	rm -rf build
