# ==============================================================================
# Makefile    build, benches and sign-off of cercapsar
# ==============================================================================

CONFIG  := signoff/cercapsar.toml
CORNERS := tt_1v80_27c ss_1v62_m20c ff_1v98_85c
SEED    ?= 7
SAMPLES ?= 30
JOBS    ?= $(shell nproc)
PYTHON  ?= python3

CROSSINGS        := ff_1v62_85c ss_1v62_m20c_rclow ff_1v98_85c_rchigh
CROSSING_BENCHES := phases dac_steps sample_settling switch_ron preamp_ac \
                    preamp_recovery comparator_noise comparator_offset convert

.PHONY: all rtl netlists typ corners mc mc-convert crossings test pytest signoff clean

all: rtl netlists

include rtl/Makefile.inc

# ------------------------------------------------------------------------------
# Generated netlists
# ------------------------------------------------------------------------------

netlists: circuit/cdac_array.spice

circuit/cdac_array.spice: circuit/cdac_array_gen.py
	$(PYTHON) circuit/cdac_array_gen.py $@

# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

typ: all
	signoff sim $(CONFIG) convert --corner tt_1v80_27c

corners: all
	signoff sim $(CONFIG) convert --corner $(subst $(space),$(comma),$(CORNERS)) -j $(JOBS)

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

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

pytest:
	$(PYTHON) -m pytest -q tests

signoff: all
	@for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue ;; esac; \
		echo "signoff run $$config"; \
		signoff run $$config -j $(JOBS) || exit 1; \
	done

test: all pytest signoff
	@echo "open items (signoff/pending):"
	@grep -v '^\s*\(#\|$$\)' signoff/pending

clean:
	rm -rf build

empty :=
space := $(empty) $(empty)
comma := ,
