# ==============================================================================
# Makefile: views, tests and sign-off of ALTIS
# ==============================================================================

export PDK      := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk

CARGO      ?= cargo
ALTIS      := target/release/altis
CONFIGS    := signoff/primitives.toml signoff/tsense.toml
PYTHON_EXE ?= /opt/eda/bin/python3
export PYTHON_EXE

.PHONY: all views refresh-views check pictures test signoff clean

all: views signoff

# ------------------------------------------------------------------------------
# Views
# ------------------------------------------------------------------------------

$(ALTIS): Cargo.toml Cargo.lock $(shell find altis -name '*.rs' -o -name Cargo.toml)
	$(CARGO) build --release --locked

views: $(ALTIS)
	$(ALTIS) build --out build

# Copy the small views into views/ for committing; sign-off then holds them
# equal to the ones that make views builds
refresh-views: views
	cp build/spice/*.spice views/spice/
	cp build/lef/*.lef views/lef/
	cp build/placement/*.toml views/placement/

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

# Geometry checks on every array that make views built
check: views
	@records="$$(ls build/placement/*.toml 2>/dev/null)"; \
	if [ -z "$$records" ]; then echo "make: no placement record was built" >&2; exit 1; fi; \
	status=0; \
	for record in $$records; do \
	    $(ALTIS) check "$$(basename $$record .toml)" || status=1; \
	done; \
	exit $$status

# Datasheet pictures, not committed
pictures: views
	@for record in build/placement/*.toml; do \
	    $(PYTHON_EXE) doc/scripts/hbt_array_png.py "$$(basename $$record .toml)" || exit 1; \
	done

test: check
	$(CARGO) test --release --locked
	@for record in build/placement/*.toml; do \
	    bash doc/scripts/test_scripts.sh "$$(basename $$record .toml)" || exit 1; \
	done

# Both runs always go ahead; only a last line of PASS or OPEN lets make succeed
signoff: views
	@status=0; \
	for config in $(CONFIGS); do \
	    log=build/signoff_$$(basename $$config .toml).txt; \
	    signoff run $$config 2>&1 | tee $$log; \
	    case "$$(tail -n 1 $$log)" in \
	        "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; \
	        *) echo "make: $$config did not end in PASS or OPEN" >&2; status=1 ;; \
	    esac; \
	done; \
	exit $$status

clean:
	rm -rf build
