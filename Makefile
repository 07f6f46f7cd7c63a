# TERAC build, tests and sign-off

CARGO ?= cargo
TERAC := target/release/terac
CONFIGS := signoff/library.toml

.PHONY: all build signoff sweep test clean

all: signoff

# Every layout, netlist and LEF from source
build:
	$(CARGO) build --release --locked
	$(TERAC) build

# Every sign-off configuration, each run whole
signoff: build
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

# DRC, LVS, extraction and LEF of the strip array at the limits the generator accepts
sweep:
	$(CARGO) build --release --locked
	rm -rf build/sweep
	$(TERAC) build --cells tests/cases/strip_limits.toml --out build/sweep
	signoff run tests/cases/strip_limits.signoff.toml --only drc,lvs,pex,lef

test:
	$(CARGO) test --release --locked

clean:
	rm -rf build target
