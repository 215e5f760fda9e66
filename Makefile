# RushReplicaSram: build, tests and sign-off.
#   make build     regenerate the generated netlists and decks and check they match the committed ones
#   make test      the project's own tests (the README's test command)
#   make signoff   the macro's sign-off run, whole (signoff run signoff/rrs.toml)
#   make sim B=rw C=tt   one bench at one corner while working
#   make converge  the benches' settings against a reference at reltol 1e-4 and half the step
#   make layout    the drawn core (bitcell, replica cell and column, array, footer) into build/layout
#   make extract   the array's extraction with its coupling grounded, for the macro's benches
# Runs of the review's findings that are too long for CI are make targets of their own, listed
# in doc/design_review.rst with their recorded results.

PYTHON ?= python3
B ?= rw
C ?= tt

GENERATED = cells/rrs_array.sp cells/rrs_rcol.sp cells/rrs_replica.sp cells/rrs_macro.sp \
            benches/rw.sp benches/retention.sp benches/startup.sp benches/margin.sp \
            benches/converge.sp benches/converge_ref.sp benches/walk.sp benches/race.sp \
            benches/read_wave.sp benches/cycle.sp benches/retention_inv.sp

.PHONY: all build test signoff sim clean r8 r10 race cycle retention-inverse walk converge crossings layout extract layout-png \
        datasheet-runs plots bist-rtl bist-flow bist-checkerboard bist-miscompare

all: build test

build:
	$(PYTHON) tools/gen_array.py
	$(PYTHON) tools/gen_replica.py
	$(PYTHON) tools/gen_macro.py
	$(PYTHON) tools/gen_benches.py
	git diff --exit-code -- $(GENERATED)

# Magic in batch, one script a cell, leaves first (the levels read the leaves' .mag files)
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_CELLS = rrs_bitcell rrs_rcell rrs_footer rrs_array rrs_rcol

layout:
	mkdir -p build/layout
	cd build/layout && for c in $(LAYOUT_CELLS); do \
	  $(MAGIC) $(CURDIR)/layout/$$c.tcl < /dev/null > $$c.log 2>&1 || exit 1; \
	  test -s $$c.gds || { echo "layout: $$c.gds not written (build/layout/$$c.log)"; exit 1; }; \
	done

# the array's extraction with its coupling grounded, which the macro's configuration simulates
extract: layout
	signoff extract signoff/core.toml rrs_array
	$(PYTHON) tools/ground_coupling.py build/extracted/rrs_array.spice build/extracted/rrs_array_grounded.spice

# the datasheet's layout pictures: the bitcell, and the array's lower-left corner (three by three
# cells) with the tiles' VSS rows at the bottom and between rows 1 and 2
layout-png: layout
	klayout -zz -r layout/render.py -rd gds=build/layout/rrs_bitcell.gds -rd out=doc/layout_bitcell.png -rd width=700
	klayout -zz -r layout/render.py -rd gds=build/layout/rrs_array.gds -rd out=doc/layout_array_corner.png \
	  -rd box=-0.5,-0.5,21.9,11.3 -rd width=900

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run -j 7 signoff/rrs.toml

sim:
	signoff sim signoff/rrs.toml $(B) --corner $(C)

clean:
	rm -rf build

# Review finding R10: the footer-and-array deck (benches/dev/footer.sp) at tt and ss prints the
# retention operating point at gmin 1e-15, 1e-16 and 1e-12, then the settling transient.
r10:
	mkdir -p build/r10
	for c in tt:1.8:27 ss:1.62:-40; do set -- $$(echo $$c | tr : ' '); \
	  sed -e "s#^.lib .*#.lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice $$1#" \
	      -e "s/^.param vdd=.*/.param vdd=$$2/" -e "s/^.temp .*/.temp $$3/" \
	      -e 's#\.\./\.\./cells#$(CURDIR)/cells#' benches/dev/footer.sp > build/r10/footer_$$1.sp; \
	  (cd build/r10 && ngspice -b footer_$$1.sp > footer_$$1.log 2>&1) & \
	done; wait
	grep -h "^gmin\|^vg_\|vgnd_end\|^read:" build/r10/footer_tt.log build/r10/footer_ss.log

# Review finding R8: hold SNM, 30 samples, at the ff process and 85 C with the supply at 1.62 V.
r8:
	signoff sim signoff/rrs.toml hsnm --corner ff --at vdd=1.62 --out build/r8 | tee build/r8.log

# One bench of a project toml at several corners side by side (a macro run holds about 2.8 GB),
# then their logs: $(call corners,TOML,BENCH,FOLDER,CORNERS)
define corners
	mkdir -p $(3)
	for c in $(4); do \
	  signoff sim $(1) $(2) --corner $$c --out $(3)/$$c > $(3)/$$c.log 2>&1 & \
	done; wait
	cat $(foreach c,$(4),$(3)/$(c).log)
endef

# Reviews R4 and R5: RET and CLK edges racing accesses (tools/race.toml).
race:
	$(call corners,tools/race.toml,race,build/race,tt ss fast_n_slow_p)

# Review R5: read after inverse write at a shrinking cycle (tools/cycle.toml).
cycle:
	$(call corners,tools/cycle.toml,cycle,build/cycle,tt ss fast_n_slow_p)

# Retention's inverse pass (tools/retention_inv.toml) at the retention row's five corners.
retention-inverse:
	$(call corners,tools/retention_inv.toml,retention_inv,build/retention_inv,tt ss ff slow_n_fast_p fast_n_slow_p)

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

# Each block's shortest bench at the crossings the operating ranges allow (tools/crossings.toml):
# the macro's converge deck at all three, the cell's noise margins at fast and hot, low supply.
crossings:
	mkdir -p build/crossings
	for c in ff_low_supply ss_low_cap ff_high_cap; do \
	  signoff sim tools/crossings.toml converge --corner $$c --out build/crossings/converge-$$c > build/crossings/converge-$$c.log 2>&1 & \
	done; \
	signoff sim tools/crossings.toml hsnm rsnm --corner ff_low_supply --out build/crossings/snm > build/crossings/snm.log 2>&1; wait
	cat build/crossings/*.log

# The datasheet's runs (build/ds/) and pictures (doc/ds_*.png, tools/plots.py): the hold
# butterfly at tt and fast_n_slow_p (nominal), a read waveform at tt, the model bench at the five
# corners, and retention at tt over temperature. Two runs at a time hold the macro.
DS_CORNERS = tt ss ff slow_n_fast_p fast_n_slow_p
datasheet-runs:
	mkdir -p build/ds
	for c in tt fast_n_slow_p; do \
	  signoff sim signoff/rrs.toml hsnm --corner $$c --samples 0 --out build/ds/hsnm_$$c > build/ds/hsnm_$$c.log 2>&1 || exit 1; \
	done
	signoff sim tools/datasheet.toml read_wave --corner tt --out build/ds/read_wave > build/ds/read_wave.log 2>&1
	for c in $(DS_CORNERS); do \
	  signoff sim signoff/rrs.toml model --corner $$c --out build/ds/model_$$c > build/ds/model_$$c.log 2>&1 || exit 1; \
	done
	signoff sim signoff/rrs.toml retention --corner tt --at temp=-40 --out build/ds/retention_tm40 > build/ds/retention_tm40.log 2>&1 & \
	signoff sim signoff/rrs.toml retention --corner tt --at temp=85 --out build/ds/retention_t85 > build/ds/retention_t85.log 2>&1 & \
	wait
	signoff sim signoff/rrs.toml retention --corner tt --out build/ds/retention_t27 > build/ds/retention_t27.log 2>&1

plots:
	for p in butterfly read split standby; do $(PYTHON) tools/plots.py $$p build/ds || exit 1; done

# the self-test's logic: its Icarus bench and reset test, and its run through the stock flow
bist-rtl:
	$(PYTHON) tb/bist_rtl.py

bist-flow:
	$(PYTHON) flow/run.py

# The self-test's co-simulation (bench bist, rtl/rrs_bist.sv against the macro) on the
# checkerboard background, at tt: the same deck with the tester's checker input high.
bist-checkerboard:
	mkdir -p build
	signoff sim signoff/rrs.toml bist --corner tt --at checker=1 --out build/bist-checkerboard \
	  | tee build/bist-checkerboard.log

# The same co-simulation on a copy of the project with one bitcell broken
# (tests/faults/bitcell_q_short.patch: word 0, column 9 stuck at 1). The patch is on the
# schematic array, cells/rrs_array.sp, so the copy runs --schematic: that netlist is then the
# array the macro simulates (the sign-off's own route takes the array from its extraction, which
# only a layout can change, and a layout short fails the extraction's match). The bench stops
# when FAIL rises; the target fails unless it did.
MISCOMPARE = build/bist-miscompare
bist-miscompare:
	rm -rf $(MISCOMPARE) && mkdir -p $(MISCOMPARE)/src
	rsync -a --exclude=/build --exclude=.git ./ $(MISCOMPARE)/src/
	cd $(MISCOMPARE)/src && patch -p1 < $(CURDIR)/tests/faults/bitcell_q_short.patch
	cd $(MISCOMPARE)/src && signoff sim signoff/rrs.toml bist --corner tt --schematic --out build/run \
	  | tee $(CURDIR)/$(MISCOMPARE).log
	grep -q "fail=1" $(MISCOMPARE).log
