# TERAC build, tests and sign-off

CARGO ?= cargo
TERAC := target/release/terac
CONFIGS := signoff/library.toml

.PHONY: all build signoff test clean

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

test:
	$(CARGO) test --release --locked

clean:
	rm -rf build target
