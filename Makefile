# ==============================================================================
# Makefile  lieu-chop build and test targets
# ==============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all tone test unit signoff layout images crossings crossings-tone gmid netlists clean

# ------------------------------------------------------------------------------
# Main bench at typical
# ------------------------------------------------------------------------------

all: tone

tone:
	$(SIGNOFF) sim signoff/ccia.toml tone --corner tt

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: unit signoff

unit:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

signoff: layout
	@mkdir -p build; status=0; \
	for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config > build/$$(basename $$config .toml).signoff.log 2>&1; \
	  code=$$?; \
	  cat build/$$(basename $$config .toml).signoff.log; \
	  last=$$(tail -n 1 build/$$(basename $$config .toml).signoff.log); \
	  case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) status=1 ;; esac; \
	  [ $$code -eq 0 ] || status=1; \
	done; \
	echo; echo "Open items (signoff/pending):"; cat signoff/pending; \
	exit $$status

# ------------------------------------------------------------------------------
# Drawn cells
# ------------------------------------------------------------------------------

layout:
	$(PYTHON) layout/draw.py

images: layout
	PROJECT_ROOT=$(CURDIR) klayout -zz -r layout/images.py

# ------------------------------------------------------------------------------
# Crossings, outside CI
# ------------------------------------------------------------------------------

CROSSING_CORNERS := ss_cold_high ff_hot_low ss_bcs ff_wcs
CROSSING_BENCHES := loop cmloop noise startup chop_in_ron cap_ratio ota_pair_gm
CROSSING_FLAGS   ?=

crossings: layout
	@mkdir -p build/crossings; \
	for corner in $(CROSSING_CORNERS); do \
	  for bench in $(CROSSING_BENCHES); do \
	    $(SIGNOFF) sim crossings/ccia.toml $$bench --corner $$corner $(CROSSING_FLAGS) > build/crossings/$$bench.$$corner.log 2>&1; \
	    grep -v -e '^row' -e '^Not a sign-off' build/crossings/$$bench.$$corner.log; \
	  done; \
	done; \
	$(SIGNOFF) sim crossings/ccia.toml mismatch --corner ff_hot --samples 24 $(CROSSING_FLAGS) > build/crossings/mismatch.ff_hot.log 2>&1; \
	grep -v -e '^row' -e '^Not a sign-off' build/crossings/mismatch.ff_hot.log

TONE_CORNERS := ss_cold_high ff_hot_low ss_bcs ff_wcs tt_cold_low tt_cold_high \
                tt_hot_low tt_hot_high ss_hot_high ff_cold_low ff_cold_high

crossings-tone: layout
	@mkdir -p build/crossings; \
	for corner in $(TONE_CORNERS); do \
	  $(SIGNOFF) sim crossings/ccia.toml tone --corner $$corner $(CROSSING_FLAGS) > build/crossings/tone.$$corner.log 2>&1; \
	  grep -v -e '^Not a sign-off' build/crossings/tone.$$corner.log; \
	done

# ------------------------------------------------------------------------------
# Generated inputs
# ------------------------------------------------------------------------------

gmid:
	$(PYTHON) gmid/sweep.py

netlists:
	$(PYTHON) scripts/cap_array.py > analog/cap_array.sp

clean:
	rm -rf build
