# Design notes

Each design failure met while building the macro, with its cause and its fix. Figures name the
run that made them (deck, corner, schematic). The notes of the first stage are in
docs/design-notes.md.

## Replica and wordline end

Runs: benches/dev/readslice.sp (read path slice: control, nine flops, predecoder, group gates,
seventeen wordline drivers, replica column, footer, two whole columns; gear, reltol 1e-3) at the
five corners, schematic; benches/dev/wldrv.sp and benches/dev/predec.sp at tt; a DC sweep and a
ramp test of the detector alone (build only).

1. **The inverter detector swung slowly when it drove the wordline end itself.** With TRIPR on
   the gates of KILLB and of ENDN (20-45 fF), TRIPR took 0.4-0.5 ns from 10 % to 90 % at tt, and
   RBL had fallen to 0.37-0.5 V before TRIPR crossed half supply (readslice, tt). Near its
   threshold both sides of an inverter on RBL are barely on, and a 0.25 um PMOS more so. Fix:
   the first inverter (PMOS 1.6/0.15 behind a 3.2/0.25 header enabled only in reads) drives only
   a small inverter, with a feedback pull-up that completes the swing; a second inverter drives
   KILLB and ENDN, which fall together.
2. **ENDN to GB took 0.12 ns at tt.** The group gate's 12/0.25 pull-up lifted GB (header gate
   and four 6-8 um row pull-downs, about 0.13 pF) slowly, and the split grew by about 40 mV
   meanwhile (readslice, tt). Fix: 16/0.15 pull-up (it only has VDD across it while its own group
   runs an access, so the short length costs no standby current); row pull-down 8 um. Trip to
   WL under 10 % went from 395 to 205 ps at tt.
3. **A narrow segment switch made the detector wait.** With the replica's load moved to the far
   segment, RBLN fell ahead of RBLF and then stalled near 0.7 V: the 2/0.15 n, 4/0.25 p gate is
   a few kOhm near mid-supply against about 60 fF (readslice, tt: margin split 74 % of normal).
   Fix: 8/0.15 n and 12/0.25 p; margin 62.5 % of normal at the same load.
4. **The margin split has a floor.** The wordline's end and the detector's delay do not shrink
   in margin mode, so with 6 or 12 driving cells the margin split stayed at 200-215 mV at tt
   whatever the near segment held (readslice, tt: 325 mV normal and 68 %, 272 mV and 74 %).
   Fix: every replica cell on the near segment and driving (k = 16), the MIM load all on the far
   segment (5.3 x 5.3 um): 272 mV normal, 180 mV in margin mode, 66 % at tt.
5. **The replica wordline carried ten dummy gates too many.** The dummies in rrs_rpch made up
   for ten cells that did not drive; with all sixteen driving, RWL had 42 pass-gate loads against
   a wordline's 32, so RWL rose later than WL and the split was 308 mV at tt. Fix: dummies removed
   (272 mV at tt).
6. **A split near 200 mV at tt does not meet the untracked and margin rows together.** About
   70 mV builds after KILLB falls at tt: about 40 mV while ENDN, GB and WL fall (KILLB to WL under
   10 % is 177 ps at tt, 228 ps at ss), and about 40 mV as WL falls, when the '0'-side pass gate
   (0.42/2) gives up its channel charge to the bitline (seen as a 45 mV step on BLB in 100 ps
   while BL moves 2 mV; readslice, tt). Under 30 % needs a split of about 240 mV or more, and
   margin mode's floor (note 4) needs about 260 mV. Chosen: 272 mV at tt, 248-307 mV over the five
   corners, untracked 24-27 %, margin 61-70 % (slow n fast p 69.9 %). Not fixed: ss is 306 mV,
   6 mV over the 300 mV aim (inside the 400 mV limit).
7. **Margin mode drives RBL below ground.** Sixteen pass gates' channel charge and overlap couple
   RWL's fall into the near segment's 35 fF: RBLN reaches -0.61 V at tt in margin mode (-0.19 V in
   normal reads; readslice and ctrl, tt), where the junctions of the replica cells clamp it. Not
   fixed: a test-mode hazard to check in layout (substrate injection beside the array).
8. **The sense amplifier reads the wrong way at the slow corners with splits under about 300 mV.**
   At slow n fast p both columns resolved against a 257 mV split in a normal read and against
   180-216 mV in margin mode; at ss one margin read resolved against 206 mV (readslice, sense
   amplifier output 0.3 ns after SAE). The latch node on the high side (SL, 1.66 V) falls faster
   than the low side (SLB, 1.44 V) while SAE rises through 0.7-1.0 V, with the tail node floating
   at 0.89 V before SAE, and SAE takes about 0.47 ns from 10 % to 90 % (readslice, tt), so the
   tail turns on while the isolation devices still join the latch to the bitlines. In the
   macro at ss (benches/dev/macro_split.sp) the margin-mode read (split 204-206 mV) left all
   sixteen outputs at the previous word, while the normal reads (304-306 mV) were right. In the
   macro at slow n fast p (split 256 mV) 0xAAAA read after 0x5555 returned 0x0000: the rising
   outputs stayed low, as in the first stage at 512 mV (review F7). Not
   fixed here: rrs_sa and the SAE and LAT drivers belong to the read chain; the first stage's 128
   wrong bits at the cold corners (review F7) may be this too.
