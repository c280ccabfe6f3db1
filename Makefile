# ==============================================================================
# Makefile    build, benches and sign-off of cercapsar
# ==============================================================================

CONFIG  := signoff/cercapsar.toml
CORNERS := tt_1v80_27c ss_1v62_m20c ff_1v98_85c
SEED    ?= 7
SAMPLES ?= 30
JOBS    ?= $(shell nproc)
PYTHON  ?= python3

.PHONY: all rtl netlists typ corners mc test pytest signoff clean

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
	signoff sim $(CONFIG) comparator_offset unit_cap --corner tt_1v80_27c \
		--samples $(SAMPLES) --seed $(SEED) -j $(JOBS)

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
