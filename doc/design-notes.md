# Design notes

Each design failure met while building the macro, with its cause and its fix. Figures name the
run that made them (deck, corner, schematic). The first cut's notes are in docs/design-notes.md.

## Read chain

1. **LAT was a runt on its real load, and the cold corners lost every rising output.** The 2/4 um
   LAT inverter after a 0.84 um NAND, on 16 output latches and 15 fF of wire, peaked at 1.05 V of
   1.62 with a 0.36 ns pulse (benches/dev/sense_latch.sp, ss, first cut). A rising bit needs the
   local LATB to fall, both to open the pass gate's PMOS and to cut the feedback NMOS that holds X
   low; at 1.05 V neither happened, so the 8 rising bits of the read stayed low while the falling
   ones, carried by the pass NMOS, fell. Fix: a 3/3 um NAND into a 6/16 um LAT inverter and a
   0.84 um NMOS in the latch's local inverter: LAT swings rail to rail (peak at least VDD) with a
   pulse of 0.71 ns at ss and 0.39 ns at ff, and all 16 bits toggle right at every corner
   (sense_latch.sp, five corners).
2. **SAE rose 0.86 ns after the replica wordline fell at ss.** Five stages (RWLB, NAND3, NOR2 with
   3.36 um series PMOS, two inverters) and an 8 um driver on about 0.25 pF of sense amplifier
   gates (sense_latch.sp, ss: 0.32 ns in the driver alone). Fix: SAE = NAND3(RWLB, STOP, RB)
   into one 8/24 um inverter, RB = read and BUSY combined ahead of time: 0.46 ns.
3. **A NOR3 with RWL as its input was slower, not faster.** SAEN = NOR3(RWL, STOPB, RBB) saved the
   RWLB inverter but its three 4 um series PMOS, and STOPB trailing STOP by 0.24 ns through a
   minimum inverter, put SAEN 0.50 ns after RWL's fall at ss, against 0.38 ns for the NAND3 and
   NOR2 it replaced (sense_latch.sp, ss). Fix: the NAND form of note 2, whose series devices are
   NMOS.
4. **LAT opened 0.38 ns after DOUT had resolved.** A delay stage between SAE and the pulse's rise
   waited more than the sense amplifier needs (DOUT 0.15 ns after SAE with 80 mV at ss). Fix: LAT
   starts from SAE's driver input through a minimum inverter: 0.46 ns after SAE at ss, still
   0.30 ns after DOUT with an 80 mV split (sense_latch.sp with spl 0.08, ss).
5. **GO waited 0.8 ns longer than the address.** Four delay stages after BUSY put WLEN 1.2 ns
   after the last predecode line had settled at ss (readchain_macro.sp, ss, first run). Fix: two
   stages, a stronger BUSY set NAND (5 um PMOS) and a 1.68 um GO NAND stack: WLEN now 0.6 ns after
   the predecoders, no other wordline above 16 mV.
6. **The slice's first read was refused at slow_n_fast_p.** The operating point leaves BUSY at
   0.79 V and RBL at 0.29 V; the sequencer falls idle and RDY rises only about 10 ns later, so a
   CLK edge at 2 ns was dropped by the clock gate (sense_latch.sp, slow_n_fast_p). Fix in the
   bench: the first edge at 12 ns; the macro benches start at 10 ns, after the same settling.
7. **A read sampled past the end of the transient kept an old value.** readchain_macro.sp sampled
   the last read at 159.7 ns of a 159 ns run: the meas failed, kept the previous bit's value and
   counted 16 wrong bits (ss). Fix: the run ends at 160 ns, every read is sampled 0.3 ns before its
   cycle ends, and each sample is first set to the failing level, so a missed sample counts.
8. **The macro deck's first write was refused at slow_n_fast_p.** Word 0 read back with 8 wrong
   bits in both of its reads, every other word right (readchain_macro.sp, slow_n_fast_p). A
   40 ns diagnostic run of the same deck showed the cause: the operating point leaves BUSY at
   0.74 V and every cell at 0.68 V, the sequencer runs one access of its own (WL15 and WEN high
   until 12 ns) and RDY rises only at about 14 ns, so the CLK edge at 10 ns was dropped and
   word 0 was never written. Delaying every input by 15 ns moved the fault with it: BUSY stays at
   mid-supply until an input moves, CE's rise sets off that access, and RDY rose again just after
   the first edge (diagnostic run, 45 ns). Fix in the deck: CE rises at 2.5 ns and every other
   input waits 15 ns (PWL td). The locked benches also put their first edge 7.5 ns after CE's
   rise.
