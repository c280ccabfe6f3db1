# ==============================================================================
# Makefile    build, benches and sign-off of cercapsar
# ==============================================================================

CONFIG  := signoff/cercapsar.toml
CORNERS := tt_1v80_27c ss_1v62_m20c ff_1v98_85c
SEED    ?= 7
SAMPLES ?= 30
JOBS    ?= $(shell nproc)
PYTHON  ?= python3
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

CROSSINGS        := ff_1v62_85c ss_1v62_m20c_rclow ff_1v98_85c_rchigh
CROSSING_BENCHES := phases dac_steps sample_settling tracking sample_network preamp_ac \
                    preamp_recovery comparator_noise comparator_offset convert

.PHONY: all python rtl netlists draw layout pex png flow typ corners mc mc-convert crossings \
        driver-overlap offset-sources model sweep-linearity column-yield sine datasheet test pytest signoff clean

all: python rtl netlists draw

# The Python packages of requirements.txt, installed on the first run and
# again when the list changes.
python: build/python.stamp

build/python.stamp: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

include rtl/Makefile.inc

# ------------------------------------------------------------------------------
# Generated netlists
# ------------------------------------------------------------------------------

netlists: circuit/cdac_array.spice

circuit/cdac_array.spice: circuit/cdac_array_gen.py
	$(PYTHON) circuit/cdac_array_gen.py $@

# ------------------------------------------------------------------------------
# Capacitor array layout
# ------------------------------------------------------------------------------

# Drawn every time, since it takes a second and a fault's copy may not keep
# file times. Magic exits 0 after a script error, so the GDS is looked for.
LAYOUT_CELLS := cdac_array preamp strongarm_latch

# Cells whose layout script also writes their extracted netlist beside the GDS.
OWN_EXTRACTED := preamp

draw: $(addprefix draw-,$(LAYOUT_CELLS))

draw-%:
	@mkdir -p build/layout
	rm -f build/layout/$*.gds build/layout/$*.spice
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl \
		</dev/null >draw_$*.log 2>&1
	@test -s build/layout/$*.gds || { tail -5 build/layout/draw_$*.log; exit 1; }
	@$(if $(filter $*,$(OWN_EXTRACTED)),test -s build/layout/$*.spice || { tail -5 build/layout/draw_$*.log; exit 1; },true)

layout: draw
	$(foreach cell,$(LAYOUT_CELLS),signoff run signoff/$(cell).toml --only drc,lvs &&) true

# The cells that the converter takes from signoff's extraction. The preamp's
# netlist, with the kit's capacitor cells kept as devices, is written by
# make draw-preamp (signoff/pending, preamp:lvs).
PEX_CELLS := cdac_array strongarm_latch

pex: all
	$(foreach cell,$(PEX_CELLS),signoff extract signoff/$(cell).toml $(cell) &&) true
	signoff sim $(CONFIG) convert --corner tt_1v80_27c --samples 0

png: draw
	$(foreach cell,$(LAYOUT_CELLS),$(KLAYOUT_PYTHON) layout/cdac_array_png.py build/layout/$(cell).gds doc/$(cell).png &&) true

# ------------------------------------------------------------------------------
# Controller through OpenROAD
# ------------------------------------------------------------------------------

flow:
	flow/run.sh build/flow

# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

typ: all
	signoff sim $(CONFIG) convert --corner tt_1v80_27c --samples 0

corners: all
	signoff sim $(CONFIG) convert --corner $(subst $(space),$(comma),$(CORNERS)) --samples 0 -j $(JOBS)

mc: all
	signoff sim $(CONFIG) comparator_offset unit_cap --corner $(subst $(space),$(comma),$(CORNERS)) \
		--samples $(SAMPLES) --seed $(SEED) -j $(JOBS)

# Records outside CI: the crossing corners of sweep/crossings.toml, and the
# whole circuit over three mismatch draws. Both keep spec/table.md and
# spec/values.csv in their folder, misses included.
crossings: all
	-signoff sim sweep/crossings.toml $(CROSSING_BENCHES) \
		--corner $(subst $(space),$(comma),$(CROSSINGS)) --samples 0 \
		--out build/crossings -j $(JOBS)

mc-convert: all
	-signoff sim $(CONFIG) convert --corner tt_1v80_27c --samples 3 \
		--out build/mc_convert -j $(JOBS)

# Break-before-make of the group 0 and LSB-down drivers at each corner,
# recorded in build/driver_overlap whether it passes or fails.
driver-overlap: all
	-signoff sim sweep/driver_overlap.toml driver_overlap \
		--corner $(subst $(space),$(comma),$(CORNERS)) --out build/driver_overlap -j $(JOBS)

# The model bench at typical: its block runs, then DNL, INL and SNDR over
# 200 mismatch draws.
model: all
	signoff sim $(CONFIG) model --corner tt_1v80_27c --out build/model

# Kept whether the corners pass or fail, with plots of the worst draws.
sweep-linearity: all
	-signoff sim $(CONFIG) model --corner $(subst $(space),$(comma),$(CORNERS)) \
		--out build/sweep_linearity -j $(JOBS)
	$(PYTHON) -m model.plots build/sweep_linearity

# Column yield over 10,000 model columns, kept whatever the yield. Each
# corner's offset mean and sigma come from its own 30 mismatch draws, and a
# corner without them fails the target once the table is written.
column-yield: all
	rm -rf build/column_yield
	signoff sim $(CONFIG) comparator_offset --corner $(subst $(space),$(comma),$(CORNERS)) \
		--samples 30 --out build/column_yield/offset -j $(JOBS)
	-COLUMN_YIELD_OFFSET=$(CURDIR)/build/column_yield/offset/spec/values.csv \
		signoff sim sweep/column_yield.toml column_yield --corner $(subst $(space),$(comma),$(CORNERS)) \
		--out build/column_yield/model -j $(JOBS)
	$(PYTHON) -m model.column_yield table build/column_yield $(CORNERS)

# The comparator offset by device at typical, from the kit's matching
# constants, into build/offset_sources/spec/offset_sources/tt_1v80_27c.
offset-sources: all
	OFFSET_JOBS=$(JOBS) OFFSET_CELLS="preamp strongarm_latch top_switch" \
		signoff sim sweep/offset_sources.toml offset_sources --corner tt_1v80_27c \
		--out build/offset_sources

# The 64-conversion sine on the transistors and the model at typical and slow,
# and at slow through 1 kohm, kept whether its aims pass or fail. The three
# runs go side by side, and the summary of them is build/sine/sine.md.
sine: all
	rm -rf build/sine
	-signoff sim sweep/sine.toml sine_record --corner tt_1v80_27c,ss_1v62_m20c \
		--out build/sine/rin_5k -j 2 & \
	signoff sim sweep/sine.toml sine_record --corner ss_1v62_m20c --at rin=1000 \
		--out build/sine/rin_1k -j 1 & \
	wait
	$(PYTHON) -m model.sine table build/sine

# Datasheet tables and curves, remade from fresh runs in build/datasheet. The
# offset's mismatch draws at each corner and the column yield are those of
# make column-yield, run first.
DATASHEET_BENCHES := convert ripple dac_steps sample_settling tracking sample_network phases \
                     preamp_ac preamp_recovery comparator_noise comparator_offset comparator_memory

datasheet: column-yield
	@mkdir -p build/datasheet
	git rev-parse --short HEAD > build/datasheet/commit
	signoff sim $(CONFIG) $(DATASHEET_BENCHES) --corner $(subst $(space),$(comma),$(CORNERS)) \
		--samples 0 --out build/datasheet/cercapsar -j $(JOBS)
	signoff sim $(CONFIG) unit_cap --corner tt_1v80_27c \
		--out build/datasheet/mismatch -j $(JOBS)
	signoff sim $(CONFIG) convert --corner tt_1v80_27c --samples 3 \
		--out build/datasheet/levels_mismatch -j $(JOBS)
	signoff sim signoff/cdac_array.toml array_weights --corner $(subst $(space),$(comma),$(CORNERS)) \
		--out build/datasheet/cdac_array -j $(JOBS)
	signoff sim sweep/datasheet.toml waveform --corner tt_1v80_27c --out build/datasheet/waveform -j 1
	signoff sim $(CONFIG) model agreement --corner $(subst $(space),$(comma),$(CORNERS)) \
		--out build/datasheet/model -j $(JOBS)
	signoff sim $(CONFIG) short_sine --corner tt_1v80_27c --out build/datasheet/short_sine -j 1
	$(PYTHON) doc/datasheet_gen.py build/datasheet

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

pytest:
	$(PYTHON) -m pytest -q tests

# The configurations run side by side and share the cores. Each one's output
# is printed whole once it ends.
CONFIGS      := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIGNOFF_RUNS := $(patsubst signoff/%.toml,signoff-%,$(CONFIGS))

.PHONY: $(SIGNOFF_RUNS)

signoff: all
	@$(MAKE) --no-print-directory -j $(words $(SIGNOFF_RUNS)) --output-sync=target $(SIGNOFF_RUNS)

$(SIGNOFF_RUNS): signoff-%:
	signoff run signoff/$*.toml -j $(JOBS)

test: all pytest signoff
	@echo "open items (signoff/pending):"
	@grep -v '^\s*\(#\|$$\)' signoff/pending || echo "none"

clean:
	rm -rf build

empty :=
space := $(empty) $(empty)
comma := ,
