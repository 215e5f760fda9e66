# RushReplicaSram: build, tests and sign-off.
#   make build     regenerate the generated netlists and decks and check they match the committed ones
#   make test      the project's own tests (the README's test command)
#   make signoff   the macro's sign-off run, whole (signoff run signoff/rrs.toml)
#   make sim B=rw C=tt   one bench at one corner while working
#   make converge  the benches' settings against a reference at reltol 1e-4 and half the step
# Runs of the review's findings that are too long for CI are make targets of their own, listed
# in doc/design_review.rst with their recorded results.

PYTHON ?= python3
B ?= rw
C ?= tt

GENERATED = cells/rrs_array.sp cells/rrs_replica.sp cells/rrs_macro.sp \
            benches/rw.sp benches/retention.sp benches/startup.sp benches/margin.sp \
            benches/converge.sp benches/converge_ref.sp benches/walk.sp benches/race.sp

.PHONY: all build test signoff sim clean r10 race walk converge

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
	signoff run -j 7 signoff/rrs.toml

sim:
	signoff sim signoff/rrs.toml $(B) --corner $(C)

clean:
	rm -rf build

# Review finding R10: retention at tt with the simulator's default junction floor (gmin 1e-12)
# against the bench's 1e-15. Writes build/r10/ and prints both standby figures.
r10:
	mkdir -p build/r10
	sed -e 's/^.option gmin=1e-15/.option gmin=1e-12/' -e 's#\.\./cells/#../../cells/#' benches/retention.sp > build/r10/retention_g12.sp
	printf 'include = "signoff/rrs.toml"\n[[bench]]\nname = "retention_g12"\ndeck = "build/r10/retention_g12.sp"\nminutes = 90\n' > build/r10/r10.toml
	signoff sim build/r10/r10.toml retention_g12 --corner tt --out build/r10/g12 | tee build/r10/g12.log
	signoff sim signoff/rrs.toml retention --corner tt --out build/r10/g15 | tee build/r10/g15.log

# Reviews R4 and R5: RET and CLK edges racing accesses, at tt (tools/race.toml).
race:
	signoff sim tools/race.toml race --corner tt --out build/race | tee build/race.log

# Walking one and its inverse through the whole macro, at tt (tools/walk.toml).
walk:
	signoff sim tools/walk.toml walk --corner tt --out build/walk | tee build/walk.log

# The benches' simulator settings against a reference (reltol 1e-4, half the step bounds) on a
# short macro deck at tt and ss, four runs side by side: equal errors, split within 5 mV, access
# within 1 % (tools/converge.py).
converge:
	mkdir -p build/converge
	for c in tt ss; do for b in converge converge_ref; do \
	  signoff sim tools/converge.toml $$b --corner $$c --out build/converge/$$b-$$c > build/converge/$$b-$$c.log 2>&1 & \
	done; done; wait
	$(PYTHON) tools/converge.py \
	  build/converge/converge-tt/spec/converge/tt/run.log build/converge/converge_ref-tt/spec/converge_ref/tt/run.log \
	  build/converge/converge-ss/spec/converge/ss/run.log build/converge/converge_ref-ss/spec/converge_ref/ss/run.log \
	  | tee build/converge/result.txt
