# Design notes

Each design failure met, with its cause and its fix. Figures name the run that made them (bench or
dev deck, corner, schematic). The notes of the first stages are in docs/design-notes.md.

## Active energy

1. **PCHB fell before WEN at the end of a write.** The control's comment said WEN falls two gates
   before PCHB; both came from BUSY through two stages, and WEN's 2/4 inverter drives 32 write-stack
   gates, so PCHB crossed half supply 188 ps before WEN (benches/power.sp, tt, schematic, first
   cut): the precharge met sixteen write stacks still on. Fix: PCHB = not NOR(WEN, BUSY), so it
   falls two gates after WEN; on the clock-gate dev deck (benches/dev/clkgate.sp, tt) PCHB now
   crosses half supply 323 ps after WEN, and the first precharge device turns on (PCHB 1.3 V)
   219 ps after the last write stack is off (WEN 0.45 V).
2. **The first data-clock gate sampled WE before the WE flop did.** Its latch closed on CLKB, one
   inverter after the pin, while the flops sample at GCLK and their own inverter, two gates
   later; a WE that rose between the two was taken as a write by the WE flop with no data clock,
   so the write would have stored the previous data (benches/dev/clkgate_setup.sp, tt: every WE
   rise from 40 ps after to 80 ps before the CLK edge), and a WE that fell 120 ps before the edge
   gave a 0.74 V runt on DCLK (benches/dev/clkgate.sp, tt). Fix: the latch is clocked like a flop
   (GCLK and a local inverter) behind the flop's own mux sizes, into a lighter node, and the AND
   takes GCLK, a delayed GCLK and the latch; the gate and the WE flop now switch together (between
   60 and 80 ps after the pin edge, rising WE), with no runt on either deck.
3. **The data clock comes late.** The gate's latch, its delay stage and a 4/8 driver on about
   210 fF put DCLK 0.53 ns after GCLK at half supply (benches/dev/clkgate_setup.sp case, tt:
   GCLK to GCLKD 223 ps, DCLKB to DCLK 232 ps; clkgate.sp gives 555 ps at edge 0), so the data
   flops' outputs settle about 0.5 ns later than before, close to WEN's rise. A chain of three
   minimum inverters in place of the delay stage and a 6/12 driver gained only 25 ps (505 ps) and
   was not kept. Not fixed yet: the way out is a faster enable path (the latch's inner node into a
   NOR-form gate, wider chain inverters) and a check, in the macro, that DQ settles before WEN.
4. **The active-current row is still missed.** After notes 1 and 2 the power bench gives
   7.68 uA, 14.76 pJ a write and 12.87 pJ a read against 8.8 pJ a cycle (benches/power.sp, tt,
   schematic; before: 7.81 uA, 14.79 and 13.34 pJ). The control branch alone takes 7.2 pJ a write
   and 6.7 pJ a read, the wordline branch 3.1 and 2.8 pJ, the columns 4.0 and 3.1 pJ; the
   wordline-end network, WLEN, the bitline load and the read chain are the remaining levers.
