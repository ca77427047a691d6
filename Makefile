# ==============================================================================
# Makefile  lieu-chop build and test targets
# ==============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all tone test unit signoff layout images gmid netlists clean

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
# Generated inputs
# ------------------------------------------------------------------------------

gmid:
	$(PYTHON) gmid/sweep.py

netlists:
	$(PYTHON) scripts/cap_array.py > analog/cap_array.sp
	$(PYTHON) scripts/servo.py > analog/servo.sp
	$(PYTHON) scripts/servo.py --open > bench/servo_open.inc

clean:
	rm -rf build
