* column: one column of the macro, from write driver to output latch (schematic).
* 16 rrs_bitcell (row 0 selected, rows 1-15 with WL at VSS), 8 fF of wire on each line,
* rrs_precharge_wd, rrs_sa, rrs_dout with 20 fF on Q. Control pins are driven through 1 kOhm
* with 100 ps edges. Sequence, one cycle each:
*   c0 write 1, c1 read (about 200 mV split), c2 read (about 80 mV split),
*   c3 write 0, c4 read (about 200 mV), c5 read (about 80 mV).
* A read: PCHB rises, WL rises, WL falls once the split is built, SAE rises 100 ps after WL
* (50% to 50%), LAT pulses 300 ps after SAE, SAE and PCHB return.
* Three passes: the first holds the read wordline up for 3 ns and measures when the split reaches
* 80 and 200 mV; the second sets the read wordline widths from those times and measures the split
* at SAE; the third trims the widths by the excess (the split grows while WL falls) and runs the
* whole sequence.
* Corner: change the .lib section, vdd, .temp and twr below (tt 1.8 V 27 C, ss 1.62 V -40 C,
* ff 1.98 V 85 C, fs 1.62 V -40 C = slow n fast p, sf 1.62 V 85 C = fast n slow p; twr 1.3n at
* ss and fs, 0.7n elsewhere). Run from benches/dev: ngspice -b column.sp
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/rrs_bitcell.sp
.include ../../cells/rrs_precharge_wd.sp
.include ../../cells/rrs_sa.sp
.include ../../cells/rrs_dout.sp
.param vdd=1.8
.temp 27
* write wordline width (the macro's minimum write width: 0.7 ns tt, 1.3 ns ss)
.param twr=0.7n
* read wordline widths (set by the first pass)
.param tw2=3n tw8=3n
.param tc=6n tr=100p
.param t0=1n t1={t0+tc} t2={t0+2*tc} t3={t0+3*tc} t4={t0+4*tc} t5={t0+5*tc}
* read cycle: WL up at +0.2n, down after tw; SAE up 100 ps after WL down; LAT 300 ps after
* SAE for 300 ps; SAE down 100 ps after LAT; PCHB down 100 ps after SAE
.param w1={t1+0.2n} s1={w1+tw2+0.1n} l1={s1+0.3n} e1={l1+0.4n}
.param w2={t2+0.2n} s2={w2+tw8+0.1n} l2={s2+0.3n} e2={l2+0.4n}
.param w4={t4+0.2n} s4={w4+tw2+0.1n} l4={s4+0.3n} e4={l4+0.4n}
.param w5={t5+0.2n} s5={w5+tw8+0.1n} l5={s5+0.3n} e5={l5+0.4n}
* write cycle: D/DB set at the cycle start, WEN up at +0.1n, WL up at +0.3n for twr,
* WEN down 100 ps after WL, PCHB down 200 ps after WL
.param w0={t0+0.3n} p0={w0+twr+0.2n}
.param w3={t3+0.3n} p3={w3+twr+0.2n}

vdd vdd 0 {vdd}
vss vss 0 0
* VGND: the footer's virtual ground, on in an access (about 1 Ohm here)
rvg vgnd 0 1

* ---- the column ----
* row 0, with a 0 V probe on each of its bitline pins for the cell current
vib bl blc 0
vibb blb blbc 0
x0 blc blbc wl vgnd vdd vss rrs_bitcell
x1 bl blb vss vgnd vdd vss rrs_bitcell
x2 bl blb vss vgnd vdd vss rrs_bitcell
x3 bl blb vss vgnd vdd vss rrs_bitcell
x4 bl blb vss vgnd vdd vss rrs_bitcell
x5 bl blb vss vgnd vdd vss rrs_bitcell
x6 bl blb vss vgnd vdd vss rrs_bitcell
x7 bl blb vss vgnd vdd vss rrs_bitcell
x8 bl blb vss vgnd vdd vss rrs_bitcell
x9 bl blb vss vgnd vdd vss rrs_bitcell
x10 bl blb vss vgnd vdd vss rrs_bitcell
x11 bl blb vss vgnd vdd vss rrs_bitcell
x12 bl blb vss vgnd vdd vss rrs_bitcell
x13 bl blb vss vgnd vdd vss rrs_bitcell
x14 bl blb vss vgnd vdd vss rrs_bitcell
x15 bl blb vss vgnd vdd vss rrs_bitcell
* bitline wire estimate, as in rrs_array
cwbl bl vss 8f
cwblb blb vss 8f
xpw bl blb pchb wen d db vdd vss rrs_precharge_wd
xsa bl blb sae dout vdd vss rrs_sa
xdo dout lat q vdd vss rrs_dout
cq q vss 20f

* ---- controls, each through 1 kOhm ----
vpchb pchb_s 0 pwl(0 0
+ {t0} 0 {t0+tr} {vdd} {p0} {vdd} {p0+tr} 0
+ {t1} 0 {t1+tr} {vdd} {e1} {vdd} {e1+tr} 0
+ {t2} 0 {t2+tr} {vdd} {e2} {vdd} {e2+tr} 0
+ {t3} 0 {t3+tr} {vdd} {p3} {vdd} {p3+tr} 0
+ {t4} 0 {t4+tr} {vdd} {e4} {vdd} {e4+tr} 0
+ {t5} 0 {t5+tr} {vdd} {e5} {vdd} {e5+tr} 0)
rpchb pchb_s pchb 1k
vwl wl_s 0 pwl(0 0
+ {w0} 0 {w0+tr} {vdd} {w0+twr} {vdd} {w0+twr+tr} 0
+ {w1} 0 {w1+tr} {vdd} {w1+tw2} {vdd} {w1+tw2+tr} 0
+ {w2} 0 {w2+tr} {vdd} {w2+tw8} {vdd} {w2+tw8+tr} 0
+ {w3} 0 {w3+tr} {vdd} {w3+twr} {vdd} {w3+twr+tr} 0
+ {w4} 0 {w4+tr} {vdd} {w4+tw2} {vdd} {w4+tw2+tr} 0
+ {w5} 0 {w5+tr} {vdd} {w5+tw8} {vdd} {w5+tw8+tr} 0)
rwl wl_s wl 1k
vwen wen_s 0 pwl(0 0
+ {t0+0.1n} 0 {t0+0.1n+tr} {vdd} {w0+twr+0.1n} {vdd} {w0+twr+0.1n+tr} 0
+ {t3+0.1n} 0 {t3+0.1n+tr} {vdd} {w3+twr+0.1n} {vdd} {w3+twr+0.1n+tr} 0)
rwen wen_s wen 1k
* D = 1 for the first three cycles (write 1), 0 from cycle 3 on
vd d_s 0 pwl(0 {vdd} {t3} {vdd} {t3+tr} 0)
rd d_s d 1k
vdb db_s 0 pwl(0 0 {t3} 0 {t3+tr} {vdd})
rdb db_s db 1k
vsae sae_s 0 pwl(0 0
+ {s1} 0 {s1+tr} {vdd} {e1-0.1n} {vdd} {e1-0.1n+tr} 0
+ {s2} 0 {s2+tr} {vdd} {e2-0.1n} {vdd} {e2-0.1n+tr} 0
+ {s4} 0 {s4+tr} {vdd} {e4-0.1n} {vdd} {e4-0.1n+tr} 0
+ {s5} 0 {s5+tr} {vdd} {e5-0.1n} {vdd} {e5-0.1n+tr} 0)
rsae sae_s sae 1k
vlat lat_s 0 pwl(0 0
+ {l1} 0 {l1+tr} {vdd} {l1+0.3n} {vdd} {l1+0.3n+tr} 0
+ {l2} 0 {l2+tr} {vdd} {l2+0.3n} {vdd} {l2+0.3n+tr} 0
+ {l4} 0 {l4+tr} {vdd} {l4+0.3n} {vdd} {l4+0.3n+tr} 0
+ {l5} 0 {l5+tr} {vdd} {l5+0.3n} {vdd} {l5+0.3n+tr} 0)
rlat lat_s lat 1k

* start: every cell holds 0 (the unselected ones leak from BL, against a read of 1),
* the output latch holds 0
.ic v(x0.q)=0 v(x0.qb)={vdd} v(xdo.x)=0
.ic v(x1.q)=0 v(x1.qb)={vdd} v(x2.q)=0 v(x2.qb)={vdd} v(x3.q)=0 v(x3.qb)={vdd} v(x4.q)=0 v(x4.qb)={vdd} v(x5.q)=0 v(x5.qb)={vdd}
+ v(x6.q)=0 v(x6.qb)={vdd} v(x7.q)=0 v(x7.qb)={vdd} v(x8.q)=0 v(x8.qb)={vdd} v(x9.q)=0 v(x9.qb)={vdd} v(x10.q)=0 v(x10.qb)={vdd}
+ v(x11.q)=0 v(x11.qb)={vdd} v(x12.q)=0 v(x12.qb)={vdd} v(x13.q)=0 v(x13.qb)={vdd} v(x14.q)=0 v(x14.qb)={vdd} v(x15.q)=0 v(x15.qb)={vdd}

.control
set num_threads=1
save v(vdd) v(wen) v(bl) v(blb) v(wl) v(pchb) v(sae) v(lat) v(dout) v(q) v(x0.q) v(x0.qb) v(xsa.sl) v(xsa.slb) i(vib) i(vibb)

* ---- pass 1: read wordlines held 3 ns; the build figures (slope, current, C_BL, time to
* 80 and 200 mV) come from this pass, where the split grows with the wordline fully up ----
tran 2p 37n
let vh = v(vdd)[0]/2
let spl = v(bl)-v(blb)
let nspl = v(blb)-v(bl)
* read of a 1 (c1): BLB falls
meas tran wu1 when v(wl)=$&vh rise=2
meas tran a05 when spl=0.05 td=$&wu1
meas tran a08 when spl=0.08 td=$&wu1
meas tran a20 when spl=0.2 td=$&wu1
meas tran icell1 avg i(vibb) from=$&a05 to=$&a20
* read of a 0 (c4): BL falls
meas tran wu4 when v(wl)=$&vh rise=5
meas tran b05 when nspl=0.05 td=$&wu4
meas tran b20 when nspl=0.2 td=$&wu4
meas tran icell0 avg i(vib) from=$&b05 to=$&b20
if (a08 > wu1) & (a20 > a08) & (b20 > wu4)
  let t8 = a08 - wu1
  let t2 = a20 - wu1
  let sl1 = 0.15/(a20-a05)
  let sl0 = 0.15/(b20-b05)
  let t2b = b20 - wu4
else
  echo "column: pass 1 failed (split never reached 200 mV)"
  quit
end
* C_BL from the cell's own current and the slope it makes (BLB for the 1, BL for the 0)
let cbl1 = icell1/sl1
let cbl0 = icell0/sl0
* keep the pass-1 figures as variables (vectors stay in their own plot)
set vt2 = $&t2
set vt8 = $&t8
set vsl0 = $&sl1
let x = cbl1*1e15
set f_cbl1 = $&x
let x = cbl0*1e15
set f_cbl0 = $&x
let x = sl1*1e-9
set f_sl1 = $&x
let x = sl0*1e-9
set f_sl0 = $&x
let x = icell1*1e6
set f_i1 = $&x
let x = icell0*1e6
set f_i0 = $&x
let x = t2*1e12
set f_t21 = $&x
let x = t2b*1e12
set f_t20 = $&x
alterparam tw2 = $&t2
alterparam tw8 = $&t8
reset

* ---- pass 2: the split still grows while the wordline falls; trim the widths by the excess ----
tran 2p 14.5n
let vh = v(vdd)[0]/2
let spl = v(bl)-v(blb)
meas tran sae1 when v(sae)=$&vh rise=1
meas tran sp1 find spl at=$&sae1
meas tran sae2 when v(sae)=$&vh rise=2
meas tran sp2 find spl at=$&sae2
let t2 = $vt2 - (sp1-0.2)/$vsl0
let t8 = $vt8 - (sp2-0.08)/$vsl0
alterparam tw2 = $&t2
alterparam tw8 = $&t8
reset

* ---- pass 3: the sequence ----
tran 2p 37n
let vh = v(vdd)[0]/2
let vd = v(vdd)[0]
let spl = v(bl)-v(blb)
let nspl = v(blb)-v(bl)
let dq = v(x0.q)-v(x0.qb)

* write 1 (c0): WL rise to the Q/QB crossing
meas tran wu0 when v(wl)=$&vh rise=1
meas tran fx0 when dq=0 td=$&wu0
let tflip1 = fx0 - wu0
* write driver: WEN 50% rise to the written line (BLB) at 10% of VDD
let v10 = vd/10
meas tran we0 when v(wen)=$&vh rise=1
meas tran bf0 when v(blb)=$&v10 fall=1 td=$&we0
let twd = bf0 - we0
* restore after write 1: PCHB 50% fall to BLB within 50 mV of VDD
let vr = vd - 0.05
meas tran pf0 when v(pchb)=$&vh fall=2
meas tran rr0 when v(blb)=$&vr rise=1 td=$&pf0
let trest1 = rr0 - pf0

* read 1 (c1, about 200 mV): build, slope, current, C_BL
meas tran wu1 when v(wl)=$&vh rise=2
let tx = wu1 - 100p
meas tran res1 find spl at=$&tx
meas tran sae1 when v(sae)=$&vh rise=1
meas tran sp1 find spl at=$&sae1
meas tran do1 when v(dout)=$&vh rise=1 td=$&sae1
let tsa200 = do1 - sae1
meas tran la1 when v(lat)=$&vh rise=1
meas tran q1 when v(q)=$&vh rise=1 td=$&la1
let tlq_r = q1 - la1
meas tran qb1max max v(x0.qb) from=$&wu1 to=$&sae1
* read 1 (c2, about 80 mV)
meas tran sae2 when v(sae)=$&vh rise=2
meas tran sp2 find spl at=$&sae2
meas tran do2 when v(dout)=$&vh rise=1 td=$&sae2
let tsa80 = do2 - sae2
meas tran la2 when v(lat)=$&vh fall=2
meas tran q2 find v(q) at=$&la2

* write 0 (c3)
meas tran wu3 when v(wl)=$&vh rise=4
meas tran fx3 when dq=0 td=$&wu3
let tflip0 = fx3 - wu3
meas tran pf3 when v(pchb)=$&vh fall=5
meas tran rr3 when v(bl)=$&vr rise=1 td=$&pf3
let trest0 = rr3 - pf3

* read 0 (c4, about 200 mV): DOUT stays 0, resolve read on the latch node SL
meas tran wu4 when v(wl)=$&vh rise=5
let tx = wu4 - 100p
meas tran res4 find spl at=$&tx
meas tran sae4 when v(sae)=$&vh rise=3
meas tran sp4 find nspl at=$&sae4
meas tran sl4 when v(xsa.sl)=$&vh fall=1 td=$&sae4
let tsl200 = sl4 - sae4
meas tran la4 when v(lat)=$&vh rise=3
meas tran q4 when v(q)=$&vh fall=1 td=$&la4
let tlq_f = q4 - la4
meas tran q4max max v(x0.q) from=$&wu4 to=$&sae4
* read 0 (c5, about 80 mV)
meas tran sae5 when v(sae)=$&vh rise=4
meas tran sp5 find nspl at=$&sae5
meas tran sl5 when v(xsa.sl)=$&vh fall=1 td=$&sae5
let tsl80 = sl5 - sae5
meas tran la5 when v(lat)=$&vh fall=4
meas tran q5 find v(q) at=$&la5
meas tran dof max v(dout) from=$&sae4 to=$&la4
meas tran qend find v(x0.q) at=36.9n

* ---- report (times in ps, voltages in mV, read of a 1 / read of a 0) ----
echo "column results at VDD $&vd V"
echo "C_BL_fF                 $f_cbl1 / $f_cbl0"
echo "bitline_slope_mV_per_ps $f_sl1 / $f_sl0"
echo "cell_read_current_uA    $f_i1 / $f_i0"
echo "build_200mV_ps          $f_t21 / $f_t20"
let x = sp1*1e3
let y = sp4*1e3
echo "split_at_SAE_200_mV     $&x / $&y"
let x = sp2*1e3
let y = sp5*1e3
echo "split_at_SAE_80_mV      $&x / $&y"
let x = tsa200*1e12
let y = tsl200*1e12
echo "SA_resolve_200mV_ps     $&x / $&y (DOUT rise / latch node SL fall)"
let x = tsa80*1e12
let y = tsl80*1e12
echo "SA_resolve_80mV_ps      $&x / $&y (DOUT rise / latch node SL fall)"
let x = tlq_r*1e12
let y = tlq_f*1e12
echo "LAT_to_Q_ps             $&x / $&y (rise / fall, 20 fF)"
let x = tflip1*1e12
let y = tflip0*1e12
echo "write_flip_ps           $&x / $&y (write 1 / write 0)"
let x = twd*1e12
echo "write_line_fall_ps      $&x (WEN rise to BLB at 10% VDD)"
let x = trest1*1e12
let y = trest0*1e12
echo "restore_ps              $&x / $&y (after write 1 / write 0)"
let x = qb1max*1e3
let y = q4max*1e3
echo "read_bump_mV            $&x / $&y (low storage node during the read)"
let x = dof*1e3
echo "DOUT_glitch_read0_mV    $&x"
echo "Q_after_reads_V         $&q2 / $&q5 (80 mV reads of 1 / 0)"
let x = res1*1e3
let y = res4*1e3
echo "residual_split_mV       $&x / $&y (BL-BLB 100 ps before WL, after write 1 / write 0)"
echo "cell_Q_at_end_V         $&qend (0 expected)"
.endc
.end
