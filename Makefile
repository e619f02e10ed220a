# ==============================================================================
# Makefile: views, tests and sign-off of ALTIS
# ==============================================================================

export PDK      := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk

CARGO   ?= cargo
ALTIS   := target/release/altis
CONFIGS := signoff/primitives.toml signoff/tsense.toml

.PHONY: all views refresh-views test signoff clean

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

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test:
	$(CARGO) test --release --locked

signoff: views
	@for config in $(CONFIGS); do \
	    signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
