# RushReplicaSram: build, tests and sign-off.
#   make build     regenerate the generated netlists and decks and check they match the committed ones
#   make test      the project's own tests (the README's test command)
#   make signoff   the macro's sign-off run, whole (signoff run signoff/rrs.toml)
#   make sim B=rw C=tt   one bench at one corner while working
# Runs of the review's findings that are too long for CI are make targets of their own, listed
# in docs/review.md with their recorded results.

PYTHON ?= python3
B ?= rw
C ?= tt

GENERATED = cells/rrs_array.sp cells/rrs_replica.sp cells/rrs_macro.sp \
            benches/rw.sp benches/walk.sp benches/retention.sp benches/power.sp benches/startup.sp

.PHONY: all build test signoff sim clean

all: build test

build:
	$(PYTHON) tools/gen_array.py
	$(PYTHON) tools/gen_replica.py
	$(PYTHON) tools/gen_macro.py
	$(PYTHON) tools/gen_benches.py
	git diff --exit-code -- $(GENERATED)

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/rrs.toml

sim:
	signoff sim signoff/rrs.toml $(B) --corner $(C)

clean:
	rm -rf build
