# RushReplicaSram datasheet

RushReplicaSram is a 16-word by 16-bit always-on SRAM macro for SKY130's 1.8 V domain
(1.62-1.98 V, -40 to 85 C), built from nfet_01v8 and pfet_01v8 only. It holds a power-management
chip's regulator trim words and fault log. Its 6T cells sit behind one shared footer-only SVL
that lifts the array's virtual ground (VGND) in retention; a replica bitline times every read; a
margin mode fires sense-enable early for production test; a March C- self-test on its own
switched domain drives the whole array through a test port. There is no trim: every margin is
taken untrimmed.

Figures below name the run that made them. "Extracted" means that the array, the replica
column's cells and the footer were simulated from their drawn layouts (the rest of the macro is
schematic with estimated wire loads); "schematic" that every block was.

## Pins

| pin | dir | domain | function |
|---|---|---|---|
| VDD, VSS | supply | always-on | 1.62-1.98 V; VSS is the substrate |
| CLK | in | always-on | a rising edge starts one self-timed access if RDY is high; an edge while RDY is low is ignored |
| CE | in | always-on | 1: the accepted edge runs an access; 0: no access |
| WE | in | always-on | 1: write, 0: read; sampled with CE |
| A[3:0] | in | always-on | word address, sampled at the accepted edge |
| D[15:0] | in | always-on | write data, sampled at an accepted write edge only |
| Q[15:0] | out | always-on | read data, valid t_access after the edge, held until the next read; drives 20 fF |
| RDY | out | always-on | 1: idle, lines restored, VGND near VSS, CLK accepted |
| RET | in | always-on | 1: retention; taken only while idle; accesses refused until RET falls and RDY rises |
| MARGIN | in | always-on | 1: sense-enable fires early from fewer replica cells (production test); sampled at CLK while TEST is 0 |
| TEST | in | always-on | 1: the test port replaces CE, WE, A, D and MARGIN; weak long-L pull-down (about 4 uA when driven high) |
| TCE, TWE, TA[3:0] | in | self-test (VDDB) | test port: CE, WE, A while TEST is 1 |
| TD[1:0] | in | self-test (VDDB) | test data: TD[0] drives the even columns, TD[1] the odd |
| TMARGIN | in | self-test (VDDB) | test port: MARGIN while TEST is 1 |

Only TCE, TWE, TA, TD and TMARGIN come from the self-test's switched domain, each through a NAND
with TEST whose series pull-down is cut while TEST is 0, into its flop's test input: a floating
test input draws no crowbar current. MARGIN is an always-on pin that the user holds; the
self-test's margin output drives TMARGIN. TEST falls before VDDB goes down and rises after VDDB
is good and the self-test is out of reset (benches/dev/test_port.sp, ff, 85 C, schematic: all
nine test inputs swept together 0 to 1.98 V with TEST low raise the current of the control and
the MARGIN flop by 0.29 nA).

## Modes

- **Read** (CE=1, WE=0): the replica wordline rises with the selected wordline; the replica cells
  pull RBL down and the read detector, an inverter-type threshold near half supply, ends the
  wordline one gate after it trips, freezing the bitline split; sense-enable fires after the
  wordline has fallen, a latch pulse passes the sense amplifiers' result to Q, and RDY rises once
  the lines are restored.
- **Write** (CE=1, WE=1): the data flops are clocked only on writes; the write drivers pull one
  line of each pair low while the wordline is high; the pulse ends at the later of the replica
  trip and a minimum write width of its own.
- **Retention** (RET=1 while idle): the footer's switch opens, every wordline is clamped low,
  and VGND rises on the array's leakage until the footer's clamp bounds it; each cell's '0' node
  sits at VGND, cutting the drain-to-source leakage. When RET falls, RDY rises only once VGND is
  back under about 50 mV. Cells hold their data; no access is taken in retention. Hold CLK low
  in retention: the standby figures are for CLK held low, and a clock running in retention adds
  switching current in the control.
- **Margin** (MARGIN=1 at the edge): the far segment of the replica bitline is cut off, so fewer
  replica cells load RBL and sense-enable fires with about two thirds of the normal split,
  screening weak cells and sense amplifiers.
- **Self-test** (TEST=1, VDDB on): rtl/rrs_bist.sv runs March C- {up(w0); up(r0,w1);
  up(r1,w0); down(r0,w1); down(r1,w0); up(r0)} over the 16 words on a solid or a checkerboard
  background with TMARGIN high. It launches one operation at every falling CLK edge and samples
  Q and RDY at the rising edge: a read is compared with Q as sampled one clock period after its
  capture, and a rising edge that finds RDY low (an operation the macro refused) fails the run.
  The clock period must cover the access and RDY's return. FAIL is sticky, DONE ends the run,
  PASS = DONE and not FAIL. Its ports: clk (the macro's CLK), rst_n, start, checker, rdy, q[15:0]
  in; tce, twe, ta[3:0], td[1:0], margin (to TMARGIN), done, pass, fail out; 218 sky130hd cells.

## Timing

rw's figures are from the sign-off run of `.ci/run` on commit 90755f9 (device bypass; within 1.1 mV and
0.005 ns of the runs of commits d391209 and 3b0dc8d); the others name their run.

| figure | tt, 1.8 V, 27 C | ss, 1.62 V, -40 C | run |
|---|---|---|---|
| CLK to Q, slowest bit of a toggling read | 3.34 ns | 5.02 ns (limit 8) | rw, extracted |
| bitline split at sense-enable | 274-287 mV | 288-302 mV (limits 80-400) | rw, extracted |
| written nodes cross before the wordline falls | 0.46 ns | 0.95 ns (limit 0.1) | rw, extracted |
| cycle the benches run | 15 ns | 15 ns | rw |
| shortest cycle of a pair of operations from rest (each pair below) | 6 ns (5 ns refused) | 10 ns (9 ns refused after a read) | cycle, extracted |
| D held after the CLK rise | 0.3 ns taken right, 0.15 ns not | 0.3 ns taken right, 0.15 ns not | dev/hold_edge, schematic |
| A, CE, WE held after the CLK rise | 0.15 ns taken right | 0.15 ns taken right | dev/hold_edge, schematic |
| CLK high, shortest shown | 0.5 ns | 0.5 ns | dev/hold_edge, race |

Inputs are sampled at the accepted CLK rise; the macro's own benches change every input at the
falling edge, 7.5 ns before the capture and 7.5 ns after the previous one. Hold: the control,
the 23 flops and their loads (benches/dev/hold_edge.sp, schematic, tt, ss and fast_n_slow_p)
take A and D right when they move 0.3 ns after the CLK rise and A when it moves 0.15 ns after;
D moved 0.15 ns after the rise is taken as the moved value, so hold D for 0.3 ns. Setup is not
characterised beyond the half cycle. An edge that comes while RDY is low, a second edge 1, 2 or
4 ns into an access and a runt are dropped whole (hold_edge; the race bench, below). A user
waits for RDY before the next edge: in the read waveform below (read_wave, tt, extracted) RDY
is low from 1.1 ns to 6.0 ns after the edge, and ENDN, which ends the wordline, is back at
94 % of VDD just before RDY rises; Q moves 3.35 ns after the edge.

The rule first: an edge that comes while RDY is low is dropped whole (no clock pulse inside,
no flop moves, Q kept), so a user who waits for RDY before each edge keeps no cycle time at
all. The cycle bench (`make cycle`, benches/cycle.sp, converged settings, array extracted, the
three corners side by side) times every pair of operations: write then read (the read returns
the inverse of the word just written), read then read, read then write and write then write,
each read's word the inverse of what Q shows, so every output moves. For each pair the two CLK
edges are T apart, T = 15, 12, 10, 9, 8, 7, 6.5, 6 and 5 ns (CLK high for T/2, inputs changed
at its fall), and pairs are 15 ns apart. No bit was read or written wrong, no two wordlines were
high at once and no edge gave a runt clock at any of the three corners; the shortest T at which
both edges of every pair of a kind were taken:

| pair of operations | tt, 1.8 V, 27 C | ss, 1.62 V, -40 C | fast_n_slow_p, 1.62 V, 85 C |
|---|---|---|---|
| write then read | 6 ns | 9 ns | 8 ns |
| read then read | 6 ns | 10 ns | 8 ns |
| read then write | 6 ns | 10 ns | 8 ns |
| write then write | 6 ns | 9 ns | 8 ns |
| longest of the four pairs | 6 ns | 10 ns | 8 ns |

Every shorter second edge was refused whole (make cycle on the present netlists, with device
bypass, 2026-12-27: 15,513, 13,245 and 12,902 time points; the same cycles as the run of commit
d391209 without it). After a read the next
edge needs the longer cycle at ss: a read's access ends only after its LAT pulse (DONE in the
control), a write's once its end is set and the wordline is down. The bench's cycles are
discrete, so each figure lies between itself and the next shorter cycle; at the
shortest taken cycle some second edges came while RDY was still rising (0.78 and 0.89 V of
1.8 V at tt after a read, 1.19 V of 1.62 V at ss after a write) and were taken and read right:
one sample of that window each, not a margin. A stream of accesses at the pairs' 6 ns at tt
fails: edges are dropped and words are read wrong. No cycle is stated for a stream; wait for RDY
before each edge.

![a read at tt](ds_read.png)

## Results

The README's results table gives every row with its bench, corner and run, and whether the run
was schematic or extracted; that table is the datasheet's. In short, from the sign-off run of
`.ci/run` on commit 90755f9, at the converged settings (gear, reltol 1e-3, KLU, device bypass
in the access decks):

- function, start-up: no wrong bit at any of the five corners (rw, startup, extracted);
- standby in retention, with every self-test input floated at mid-supply and CLK held low:
  0.235 nA at tt (limit 20) and 18.9 nA at ff, 1.98 V, 85 C (limit 1,500) (retention,
  extracted);
- hold SNM with the footer engaged, mean - 3 sigma of 30: 382 mV at the worst corner (limit
  200); read SNM 353 mV (limit 90), with the footer loaded by the replica column as the macro
  reads (hsnm, rsnm, extracted cell, seeded mismatch);
- VGND bounce in a read, drawn footer and replica column: 41.1 mV at ff, the worst corner
  (limit 50; core sign-off);
- mean current at 1 MHz alternating reads and writes: 6.87 uA at tt against 5 uA, an open row
  (power, extracted);
- footer gain (array leakage, footer bypassed over engaged): 6.04 at tt (stretch 4).

Retention, with the holds' largest step at 100 us (design note 83): no wrong bit at any
corner; standby 0.235 nA at tt, 18.9 nA at ff, 13.0 nA at fast_n_slow_p; VGND 252.4-325.2 mV
over the five corners (retention, extracted, commit 90755f9). The inverse checkerboard held
through retention read back without a wrong bit at the five corners on earlier netlists (make
retention-inverse, before the 18 um footer and TMARGIN; not run again since).

At tt and 1.8 V the standby current is 0.082 nA at -40 C, 0.235 nA at 27 C and 5.75 nA at 85 C
(retention at each temperature, extracted, on commit 5cabc41's control, whose standby at
27 C was 0.235 nA against 0.218 nA now).

![standby over temperature](ds_standby.png)

Self-test and model:

- March C- co-simulated against the macro (d_cosim with Icarus, tt, margin mode, array
  extracted): the solid background passes, 160 operations in 165 cycles of 8.5 ns (bist, in the
  sign-off runs of commits d391209, 3b0dc8d and 90755f9); the checkerboard passes too (make
  bist-checkerboard, the present netlists); with one bitcell's Q shorted to VDD on the schematic array the self-test
  raised FAIL after 18 operations (make bist-miscompare).
- The self-test routed through the stock OpenROAD flow on sky130hd at a 15 ns clock with a 5 %
  derate: 0 violations, setup slack 0.696 ns at the slow corner, hold slack 0.139 ns at the fast
  corner (bist_flow).
- The error model's split agrees with the transistors' within 0.7-10.5 % at the five corners
  (limit 15 %); the sense amplifier's offset sigma is 8.0-9.4 mV and its noise 0.7-0.9 mV rms
  (model and sa_offset, sign-off run of commit 90755f9). The read's margin is 29-34 sigma of
  the cell's and replica's spread, the offset and the noise at every corner. A Gaussian tail
  that far out (1e-184 to 1e-253 a macro) says nothing about silicon, so the model states the
  read-failure probability at no more than 7 sigma: 6.6e-10 a macro, the floor it stands
  behind, at every corner (stretch goal 1e-6 at ss). The picture below is from the model runs
  on an earlier control.

![split over the corners](ds_split.png)

![hold butterfly with the footer engaged](ds_butterfly.png)

## Area

The bitcell is 25.6 um2 at its tile pitch (29.2 um2 bounding box), drawn to the kit's logic
rules with 0.42/2 pass gates (the kit's special-rule SRAM cell is about a quarter of that). The
array, the replica column and the footer are reported by their analog configuration
(signoff/core.toml).

![the array's lower-left corner](layout_array_corner.png)

## Pictures

Drawn by tools/plots.py (`make plots`) from the runs of `make datasheet-runs` (build/ds/), and
by layout/render.py (`make layout-png`) for the layout. The butterfly, read and standby pictures
come from those runs on this stage's netlists (hsnm nominal at tt and fast_n_slow_p, read_wave at
tt, retention at tt at -40, 27 and 85 C, all with the array, replica cells and footer extracted);
the split picture from the model bench's runs at the five corners on the same netlists.
