* footer: the array's virtual ground in retention and in a read (schematic, development deck).
* 16 x 16 rrs_array and the replica column's cells as generated (rrs_rcol; all wordlines low,
* every bitline and the replica bitline at VDD, as the precharge holds them in retention) on
* rrs_footer. The footer's VSS and the
* array's VSS each return through their own 0 V source, so the footer current is read apart.
* Retention (ACT=0): operating point, by continuation in ACT, at gmin 1e-15, 1e-16 and 1e-12
* (ngspice puts gmin across every junction, which at tt is many times the array's leakage),
* then a transient from VGND at VSS (the state just after ACT falls) to show that the
* operating point is where VGND settles.
* Read (ACT=VDD): row 0 and the replica wordline (all 16 replica cells) high, bitlines held at VDD (the worst case
* for the current), operating point: VGND bounce and the footer current.
* Corner: set the .lib section, VDD and TEMP below (tt 1.8 27, ss 1.62 -40, ff 1.98 85,
* fs 1.62 -40 = slow n fast p, sf 1.62 85 = fast n slow p), and tstop in .control (the cold
* corners settle in about 100 ms). About 70 s to read the netlist, then seconds.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/rrs_bitcell.sp
.include ../../cells/rrs_rcell.sp
.include ../../cells/rrs_footer.sp
.include ../../cells/rrs_array.sp
.include ../../cells/rrs_rcol.sp
.param vdd=1.8
.temp 27
.option gmin=1e-15
vdd vdd 0 {vdd}
vbl bl 0 {vdd}
vwl wl 0 0
vwl0 wl0 0 0
vwr wlr 0 0
vact act 0 0
* the transient starts from VGND at VSS (as just after ACT falls)
.ic v(vgnd)=0
vma vssa 0 0
vmf vssf 0 0
xa bl bl bl bl bl bl bl bl bl bl bl bl bl bl bl bl bl bl bl bl bl bl bl bl bl bl bl bl bl bl bl bl
+ wl0 wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl vgnd vdd vssa rrs_array
* replica column: every cell drives the replica bitline in a read
xcol bl wlr vgnd vdd vssa rrs_rcol
xf vgnd act vdd vssf rrs_footer
* stored data: checkerboard (the operating point would otherwise find every cell metastable)
.nodeset v(xa.xr0c0.q)=1.6 v(xa.xr0c0.qb)=0.2 v(xa.xr0c1.q)=0.2 v(xa.xr0c1.qb)=1.6 v(xa.xr0c2.q)=1.6 v(xa.xr0c2.qb)=0.2 v(xa.xr0c3.q)=0.2 v(xa.xr0c3.qb)=1.6 v(xa.xr0c4.q)=1.6 v(xa.xr0c4.qb)=0.2 v(xa.xr0c5.q)=0.2 v(xa.xr0c5.qb)=1.6 v(xa.xr0c6.q)=1.6 v(xa.xr0c6.qb)=0.2 v(xa.xr0c7.q)=0.2 v(xa.xr0c7.qb)=1.6 v(xa.xr0c8.q)=1.6 v(xa.xr0c8.qb)=0.2 v(xa.xr0c9.q)=0.2 v(xa.xr0c9.qb)=1.6 v(xa.xr0c10.q)=1.6 v(xa.xr0c10.qb)=0.2 v(xa.xr0c11.q)=0.2 v(xa.xr0c11.qb)=1.6 v(xa.xr0c12.q)=1.6 v(xa.xr0c12.qb)=0.2 v(xa.xr0c13.q)=0.2 v(xa.xr0c13.qb)=1.6 v(xa.xr0c14.q)=1.6 v(xa.xr0c14.qb)=0.2 v(xa.xr0c15.q)=0.2 v(xa.xr0c15.qb)=1.6
.nodeset v(xa.xr1c0.q)=0.2 v(xa.xr1c0.qb)=1.6 v(xa.xr1c1.q)=1.6 v(xa.xr1c1.qb)=0.2 v(xa.xr1c2.q)=0.2 v(xa.xr1c2.qb)=1.6 v(xa.xr1c3.q)=1.6 v(xa.xr1c3.qb)=0.2 v(xa.xr1c4.q)=0.2 v(xa.xr1c4.qb)=1.6 v(xa.xr1c5.q)=1.6 v(xa.xr1c5.qb)=0.2 v(xa.xr1c6.q)=0.2 v(xa.xr1c6.qb)=1.6 v(xa.xr1c7.q)=1.6 v(xa.xr1c7.qb)=0.2 v(xa.xr1c8.q)=0.2 v(xa.xr1c8.qb)=1.6 v(xa.xr1c9.q)=1.6 v(xa.xr1c9.qb)=0.2 v(xa.xr1c10.q)=0.2 v(xa.xr1c10.qb)=1.6 v(xa.xr1c11.q)=1.6 v(xa.xr1c11.qb)=0.2 v(xa.xr1c12.q)=0.2 v(xa.xr1c12.qb)=1.6 v(xa.xr1c13.q)=1.6 v(xa.xr1c13.qb)=0.2 v(xa.xr1c14.q)=0.2 v(xa.xr1c14.qb)=1.6 v(xa.xr1c15.q)=1.6 v(xa.xr1c15.qb)=0.2
.nodeset v(xa.xr2c0.q)=1.6 v(xa.xr2c0.qb)=0.2 v(xa.xr2c1.q)=0.2 v(xa.xr2c1.qb)=1.6 v(xa.xr2c2.q)=1.6 v(xa.xr2c2.qb)=0.2 v(xa.xr2c3.q)=0.2 v(xa.xr2c3.qb)=1.6 v(xa.xr2c4.q)=1.6 v(xa.xr2c4.qb)=0.2 v(xa.xr2c5.q)=0.2 v(xa.xr2c5.qb)=1.6 v(xa.xr2c6.q)=1.6 v(xa.xr2c6.qb)=0.2 v(xa.xr2c7.q)=0.2 v(xa.xr2c7.qb)=1.6 v(xa.xr2c8.q)=1.6 v(xa.xr2c8.qb)=0.2 v(xa.xr2c9.q)=0.2 v(xa.xr2c9.qb)=1.6 v(xa.xr2c10.q)=1.6 v(xa.xr2c10.qb)=0.2 v(xa.xr2c11.q)=0.2 v(xa.xr2c11.qb)=1.6 v(xa.xr2c12.q)=1.6 v(xa.xr2c12.qb)=0.2 v(xa.xr2c13.q)=0.2 v(xa.xr2c13.qb)=1.6 v(xa.xr2c14.q)=1.6 v(xa.xr2c14.qb)=0.2 v(xa.xr2c15.q)=0.2 v(xa.xr2c15.qb)=1.6
.nodeset v(xa.xr3c0.q)=0.2 v(xa.xr3c0.qb)=1.6 v(xa.xr3c1.q)=1.6 v(xa.xr3c1.qb)=0.2 v(xa.xr3c2.q)=0.2 v(xa.xr3c2.qb)=1.6 v(xa.xr3c3.q)=1.6 v(xa.xr3c3.qb)=0.2 v(xa.xr3c4.q)=0.2 v(xa.xr3c4.qb)=1.6 v(xa.xr3c5.q)=1.6 v(xa.xr3c5.qb)=0.2 v(xa.xr3c6.q)=0.2 v(xa.xr3c6.qb)=1.6 v(xa.xr3c7.q)=1.6 v(xa.xr3c7.qb)=0.2 v(xa.xr3c8.q)=0.2 v(xa.xr3c8.qb)=1.6 v(xa.xr3c9.q)=1.6 v(xa.xr3c9.qb)=0.2 v(xa.xr3c10.q)=0.2 v(xa.xr3c10.qb)=1.6 v(xa.xr3c11.q)=1.6 v(xa.xr3c11.qb)=0.2 v(xa.xr3c12.q)=0.2 v(xa.xr3c12.qb)=1.6 v(xa.xr3c13.q)=1.6 v(xa.xr3c13.qb)=0.2 v(xa.xr3c14.q)=0.2 v(xa.xr3c14.qb)=1.6 v(xa.xr3c15.q)=1.6 v(xa.xr3c15.qb)=0.2
.nodeset v(xa.xr4c0.q)=1.6 v(xa.xr4c0.qb)=0.2 v(xa.xr4c1.q)=0.2 v(xa.xr4c1.qb)=1.6 v(xa.xr4c2.q)=1.6 v(xa.xr4c2.qb)=0.2 v(xa.xr4c3.q)=0.2 v(xa.xr4c3.qb)=1.6 v(xa.xr4c4.q)=1.6 v(xa.xr4c4.qb)=0.2 v(xa.xr4c5.q)=0.2 v(xa.xr4c5.qb)=1.6 v(xa.xr4c6.q)=1.6 v(xa.xr4c6.qb)=0.2 v(xa.xr4c7.q)=0.2 v(xa.xr4c7.qb)=1.6 v(xa.xr4c8.q)=1.6 v(xa.xr4c8.qb)=0.2 v(xa.xr4c9.q)=0.2 v(xa.xr4c9.qb)=1.6 v(xa.xr4c10.q)=1.6 v(xa.xr4c10.qb)=0.2 v(xa.xr4c11.q)=0.2 v(xa.xr4c11.qb)=1.6 v(xa.xr4c12.q)=1.6 v(xa.xr4c12.qb)=0.2 v(xa.xr4c13.q)=0.2 v(xa.xr4c13.qb)=1.6 v(xa.xr4c14.q)=1.6 v(xa.xr4c14.qb)=0.2 v(xa.xr4c15.q)=0.2 v(xa.xr4c15.qb)=1.6
.nodeset v(xa.xr5c0.q)=0.2 v(xa.xr5c0.qb)=1.6 v(xa.xr5c1.q)=1.6 v(xa.xr5c1.qb)=0.2 v(xa.xr5c2.q)=0.2 v(xa.xr5c2.qb)=1.6 v(xa.xr5c3.q)=1.6 v(xa.xr5c3.qb)=0.2 v(xa.xr5c4.q)=0.2 v(xa.xr5c4.qb)=1.6 v(xa.xr5c5.q)=1.6 v(xa.xr5c5.qb)=0.2 v(xa.xr5c6.q)=0.2 v(xa.xr5c6.qb)=1.6 v(xa.xr5c7.q)=1.6 v(xa.xr5c7.qb)=0.2 v(xa.xr5c8.q)=0.2 v(xa.xr5c8.qb)=1.6 v(xa.xr5c9.q)=1.6 v(xa.xr5c9.qb)=0.2 v(xa.xr5c10.q)=0.2 v(xa.xr5c10.qb)=1.6 v(xa.xr5c11.q)=1.6 v(xa.xr5c11.qb)=0.2 v(xa.xr5c12.q)=0.2 v(xa.xr5c12.qb)=1.6 v(xa.xr5c13.q)=1.6 v(xa.xr5c13.qb)=0.2 v(xa.xr5c14.q)=0.2 v(xa.xr5c14.qb)=1.6 v(xa.xr5c15.q)=1.6 v(xa.xr5c15.qb)=0.2
.nodeset v(xa.xr6c0.q)=1.6 v(xa.xr6c0.qb)=0.2 v(xa.xr6c1.q)=0.2 v(xa.xr6c1.qb)=1.6 v(xa.xr6c2.q)=1.6 v(xa.xr6c2.qb)=0.2 v(xa.xr6c3.q)=0.2 v(xa.xr6c3.qb)=1.6 v(xa.xr6c4.q)=1.6 v(xa.xr6c4.qb)=0.2 v(xa.xr6c5.q)=0.2 v(xa.xr6c5.qb)=1.6 v(xa.xr6c6.q)=1.6 v(xa.xr6c6.qb)=0.2 v(xa.xr6c7.q)=0.2 v(xa.xr6c7.qb)=1.6 v(xa.xr6c8.q)=1.6 v(xa.xr6c8.qb)=0.2 v(xa.xr6c9.q)=0.2 v(xa.xr6c9.qb)=1.6 v(xa.xr6c10.q)=1.6 v(xa.xr6c10.qb)=0.2 v(xa.xr6c11.q)=0.2 v(xa.xr6c11.qb)=1.6 v(xa.xr6c12.q)=1.6 v(xa.xr6c12.qb)=0.2 v(xa.xr6c13.q)=0.2 v(xa.xr6c13.qb)=1.6 v(xa.xr6c14.q)=1.6 v(xa.xr6c14.qb)=0.2 v(xa.xr6c15.q)=0.2 v(xa.xr6c15.qb)=1.6
.nodeset v(xa.xr7c0.q)=0.2 v(xa.xr7c0.qb)=1.6 v(xa.xr7c1.q)=1.6 v(xa.xr7c1.qb)=0.2 v(xa.xr7c2.q)=0.2 v(xa.xr7c2.qb)=1.6 v(xa.xr7c3.q)=1.6 v(xa.xr7c3.qb)=0.2 v(xa.xr7c4.q)=0.2 v(xa.xr7c4.qb)=1.6 v(xa.xr7c5.q)=1.6 v(xa.xr7c5.qb)=0.2 v(xa.xr7c6.q)=0.2 v(xa.xr7c6.qb)=1.6 v(xa.xr7c7.q)=1.6 v(xa.xr7c7.qb)=0.2 v(xa.xr7c8.q)=0.2 v(xa.xr7c8.qb)=1.6 v(xa.xr7c9.q)=1.6 v(xa.xr7c9.qb)=0.2 v(xa.xr7c10.q)=0.2 v(xa.xr7c10.qb)=1.6 v(xa.xr7c11.q)=1.6 v(xa.xr7c11.qb)=0.2 v(xa.xr7c12.q)=0.2 v(xa.xr7c12.qb)=1.6 v(xa.xr7c13.q)=1.6 v(xa.xr7c13.qb)=0.2 v(xa.xr7c14.q)=0.2 v(xa.xr7c14.qb)=1.6 v(xa.xr7c15.q)=1.6 v(xa.xr7c15.qb)=0.2
.nodeset v(xa.xr8c0.q)=1.6 v(xa.xr8c0.qb)=0.2 v(xa.xr8c1.q)=0.2 v(xa.xr8c1.qb)=1.6 v(xa.xr8c2.q)=1.6 v(xa.xr8c2.qb)=0.2 v(xa.xr8c3.q)=0.2 v(xa.xr8c3.qb)=1.6 v(xa.xr8c4.q)=1.6 v(xa.xr8c4.qb)=0.2 v(xa.xr8c5.q)=0.2 v(xa.xr8c5.qb)=1.6 v(xa.xr8c6.q)=1.6 v(xa.xr8c6.qb)=0.2 v(xa.xr8c7.q)=0.2 v(xa.xr8c7.qb)=1.6 v(xa.xr8c8.q)=1.6 v(xa.xr8c8.qb)=0.2 v(xa.xr8c9.q)=0.2 v(xa.xr8c9.qb)=1.6 v(xa.xr8c10.q)=1.6 v(xa.xr8c10.qb)=0.2 v(xa.xr8c11.q)=0.2 v(xa.xr8c11.qb)=1.6 v(xa.xr8c12.q)=1.6 v(xa.xr8c12.qb)=0.2 v(xa.xr8c13.q)=0.2 v(xa.xr8c13.qb)=1.6 v(xa.xr8c14.q)=1.6 v(xa.xr8c14.qb)=0.2 v(xa.xr8c15.q)=0.2 v(xa.xr8c15.qb)=1.6
.nodeset v(xa.xr9c0.q)=0.2 v(xa.xr9c0.qb)=1.6 v(xa.xr9c1.q)=1.6 v(xa.xr9c1.qb)=0.2 v(xa.xr9c2.q)=0.2 v(xa.xr9c2.qb)=1.6 v(xa.xr9c3.q)=1.6 v(xa.xr9c3.qb)=0.2 v(xa.xr9c4.q)=0.2 v(xa.xr9c4.qb)=1.6 v(xa.xr9c5.q)=1.6 v(xa.xr9c5.qb)=0.2 v(xa.xr9c6.q)=0.2 v(xa.xr9c6.qb)=1.6 v(xa.xr9c7.q)=1.6 v(xa.xr9c7.qb)=0.2 v(xa.xr9c8.q)=0.2 v(xa.xr9c8.qb)=1.6 v(xa.xr9c9.q)=1.6 v(xa.xr9c9.qb)=0.2 v(xa.xr9c10.q)=0.2 v(xa.xr9c10.qb)=1.6 v(xa.xr9c11.q)=1.6 v(xa.xr9c11.qb)=0.2 v(xa.xr9c12.q)=0.2 v(xa.xr9c12.qb)=1.6 v(xa.xr9c13.q)=1.6 v(xa.xr9c13.qb)=0.2 v(xa.xr9c14.q)=0.2 v(xa.xr9c14.qb)=1.6 v(xa.xr9c15.q)=1.6 v(xa.xr9c15.qb)=0.2
.nodeset v(xa.xr10c0.q)=1.6 v(xa.xr10c0.qb)=0.2 v(xa.xr10c1.q)=0.2 v(xa.xr10c1.qb)=1.6 v(xa.xr10c2.q)=1.6 v(xa.xr10c2.qb)=0.2 v(xa.xr10c3.q)=0.2 v(xa.xr10c3.qb)=1.6 v(xa.xr10c4.q)=1.6 v(xa.xr10c4.qb)=0.2 v(xa.xr10c5.q)=0.2 v(xa.xr10c5.qb)=1.6 v(xa.xr10c6.q)=1.6 v(xa.xr10c6.qb)=0.2 v(xa.xr10c7.q)=0.2 v(xa.xr10c7.qb)=1.6 v(xa.xr10c8.q)=1.6 v(xa.xr10c8.qb)=0.2 v(xa.xr10c9.q)=0.2 v(xa.xr10c9.qb)=1.6 v(xa.xr10c10.q)=1.6 v(xa.xr10c10.qb)=0.2 v(xa.xr10c11.q)=0.2 v(xa.xr10c11.qb)=1.6 v(xa.xr10c12.q)=1.6 v(xa.xr10c12.qb)=0.2 v(xa.xr10c13.q)=0.2 v(xa.xr10c13.qb)=1.6 v(xa.xr10c14.q)=1.6 v(xa.xr10c14.qb)=0.2 v(xa.xr10c15.q)=0.2 v(xa.xr10c15.qb)=1.6
.nodeset v(xa.xr11c0.q)=0.2 v(xa.xr11c0.qb)=1.6 v(xa.xr11c1.q)=1.6 v(xa.xr11c1.qb)=0.2 v(xa.xr11c2.q)=0.2 v(xa.xr11c2.qb)=1.6 v(xa.xr11c3.q)=1.6 v(xa.xr11c3.qb)=0.2 v(xa.xr11c4.q)=0.2 v(xa.xr11c4.qb)=1.6 v(xa.xr11c5.q)=1.6 v(xa.xr11c5.qb)=0.2 v(xa.xr11c6.q)=0.2 v(xa.xr11c6.qb)=1.6 v(xa.xr11c7.q)=1.6 v(xa.xr11c7.qb)=0.2 v(xa.xr11c8.q)=0.2 v(xa.xr11c8.qb)=1.6 v(xa.xr11c9.q)=1.6 v(xa.xr11c9.qb)=0.2 v(xa.xr11c10.q)=0.2 v(xa.xr11c10.qb)=1.6 v(xa.xr11c11.q)=1.6 v(xa.xr11c11.qb)=0.2 v(xa.xr11c12.q)=0.2 v(xa.xr11c12.qb)=1.6 v(xa.xr11c13.q)=1.6 v(xa.xr11c13.qb)=0.2 v(xa.xr11c14.q)=0.2 v(xa.xr11c14.qb)=1.6 v(xa.xr11c15.q)=1.6 v(xa.xr11c15.qb)=0.2
.nodeset v(xa.xr12c0.q)=1.6 v(xa.xr12c0.qb)=0.2 v(xa.xr12c1.q)=0.2 v(xa.xr12c1.qb)=1.6 v(xa.xr12c2.q)=1.6 v(xa.xr12c2.qb)=0.2 v(xa.xr12c3.q)=0.2 v(xa.xr12c3.qb)=1.6 v(xa.xr12c4.q)=1.6 v(xa.xr12c4.qb)=0.2 v(xa.xr12c5.q)=0.2 v(xa.xr12c5.qb)=1.6 v(xa.xr12c6.q)=1.6 v(xa.xr12c6.qb)=0.2 v(xa.xr12c7.q)=0.2 v(xa.xr12c7.qb)=1.6 v(xa.xr12c8.q)=1.6 v(xa.xr12c8.qb)=0.2 v(xa.xr12c9.q)=0.2 v(xa.xr12c9.qb)=1.6 v(xa.xr12c10.q)=1.6 v(xa.xr12c10.qb)=0.2 v(xa.xr12c11.q)=0.2 v(xa.xr12c11.qb)=1.6 v(xa.xr12c12.q)=1.6 v(xa.xr12c12.qb)=0.2 v(xa.xr12c13.q)=0.2 v(xa.xr12c13.qb)=1.6 v(xa.xr12c14.q)=1.6 v(xa.xr12c14.qb)=0.2 v(xa.xr12c15.q)=0.2 v(xa.xr12c15.qb)=1.6
.nodeset v(xa.xr13c0.q)=0.2 v(xa.xr13c0.qb)=1.6 v(xa.xr13c1.q)=1.6 v(xa.xr13c1.qb)=0.2 v(xa.xr13c2.q)=0.2 v(xa.xr13c2.qb)=1.6 v(xa.xr13c3.q)=1.6 v(xa.xr13c3.qb)=0.2 v(xa.xr13c4.q)=0.2 v(xa.xr13c4.qb)=1.6 v(xa.xr13c5.q)=1.6 v(xa.xr13c5.qb)=0.2 v(xa.xr13c6.q)=0.2 v(xa.xr13c6.qb)=1.6 v(xa.xr13c7.q)=1.6 v(xa.xr13c7.qb)=0.2 v(xa.xr13c8.q)=0.2 v(xa.xr13c8.qb)=1.6 v(xa.xr13c9.q)=1.6 v(xa.xr13c9.qb)=0.2 v(xa.xr13c10.q)=0.2 v(xa.xr13c10.qb)=1.6 v(xa.xr13c11.q)=1.6 v(xa.xr13c11.qb)=0.2 v(xa.xr13c12.q)=0.2 v(xa.xr13c12.qb)=1.6 v(xa.xr13c13.q)=1.6 v(xa.xr13c13.qb)=0.2 v(xa.xr13c14.q)=0.2 v(xa.xr13c14.qb)=1.6 v(xa.xr13c15.q)=1.6 v(xa.xr13c15.qb)=0.2
.nodeset v(xa.xr14c0.q)=1.6 v(xa.xr14c0.qb)=0.2 v(xa.xr14c1.q)=0.2 v(xa.xr14c1.qb)=1.6 v(xa.xr14c2.q)=1.6 v(xa.xr14c2.qb)=0.2 v(xa.xr14c3.q)=0.2 v(xa.xr14c3.qb)=1.6 v(xa.xr14c4.q)=1.6 v(xa.xr14c4.qb)=0.2 v(xa.xr14c5.q)=0.2 v(xa.xr14c5.qb)=1.6 v(xa.xr14c6.q)=1.6 v(xa.xr14c6.qb)=0.2 v(xa.xr14c7.q)=0.2 v(xa.xr14c7.qb)=1.6 v(xa.xr14c8.q)=1.6 v(xa.xr14c8.qb)=0.2 v(xa.xr14c9.q)=0.2 v(xa.xr14c9.qb)=1.6 v(xa.xr14c10.q)=1.6 v(xa.xr14c10.qb)=0.2 v(xa.xr14c11.q)=0.2 v(xa.xr14c11.qb)=1.6 v(xa.xr14c12.q)=1.6 v(xa.xr14c12.qb)=0.2 v(xa.xr14c13.q)=0.2 v(xa.xr14c13.qb)=1.6 v(xa.xr14c14.q)=1.6 v(xa.xr14c14.qb)=0.2 v(xa.xr14c15.q)=0.2 v(xa.xr14c15.qb)=1.6
.nodeset v(xa.xr15c0.q)=0.2 v(xa.xr15c0.qb)=1.6 v(xa.xr15c1.q)=1.6 v(xa.xr15c1.qb)=0.2 v(xa.xr15c2.q)=0.2 v(xa.xr15c2.qb)=1.6 v(xa.xr15c3.q)=1.6 v(xa.xr15c3.qb)=0.2 v(xa.xr15c4.q)=0.2 v(xa.xr15c4.qb)=1.6 v(xa.xr15c5.q)=1.6 v(xa.xr15c5.qb)=0.2 v(xa.xr15c6.q)=0.2 v(xa.xr15c6.qb)=1.6 v(xa.xr15c7.q)=1.6 v(xa.xr15c7.qb)=0.2 v(xa.xr15c8.q)=0.2 v(xa.xr15c8.qb)=1.6 v(xa.xr15c9.q)=1.6 v(xa.xr15c9.qb)=0.2 v(xa.xr15c10.q)=0.2 v(xa.xr15c10.qb)=1.6 v(xa.xr15c11.q)=1.6 v(xa.xr15c11.qb)=0.2 v(xa.xr15c12.q)=0.2 v(xa.xr15c12.qb)=1.6 v(xa.xr15c13.q)=1.6 v(xa.xr15c13.qb)=0.2 v(xa.xr15c14.q)=0.2 v(xa.xr15c14.qb)=1.6 v(xa.xr15c15.q)=1.6 v(xa.xr15c15.qb)=0.2
* retention operating points, by continuation: ACT swept from VDD to 0, each point from the last
* (a cold operating point at ACT=0 lands every cell on its metastable point at ff, gmin 1e-12)
.control
set num_threads=1
option klu
set tstop = 240m
op
let vsup = v(vdd)
set vs = "$&vsup"
foreach g 1e-15 1e-16 1e-12
  option gmin=$g
  dc vact $vs 0 -0.05
  let n = length(v(vgnd)) - 1
  let vg = v(vgnd)[n]*1000
  let ist = -(i(vdd)[n] + i(vbl)[n])*1e9
  let ifo = i(vmf)[n]*1e9
  let dq = v(xa.xr0c0.q)[n] - v(xa.xr0c0.qb)[n]
  echo "gmin $g : VGND $&vg mV, standby $&ist nA, footer $&ifo nA, xr0c0 Q-QB $&dq V"
  destroy all
end
* retention transient from VGND at VSS
option gmin=1e-15
save vgnd vdd#branch vbl#branch vmf#branch
* gear takes large steps once the array is idle; the levels along the way size the retention
* bench's hold (slow_n_fast_p: 222 mV at 20 ms, 298 at 100, 299.8 at 150, 300 at 240)
option method=gear
tran 10u $tstop 0 5m
foreach tm 20m 50m 100m 150m
  meas tran vg_$tm find v(vgnd) at=$tm
end
let ist = -(i(vdd) + i(vbl))*1e9
meas tran vgnd_end find v(vgnd) at=$tstop
meas tran i_standby_end find ist at=$tstop
let th = $tstop/2
meas tran vgnd_half find v(vgnd) at=$&th
destroy all
* read: row 0 and the replica column on, ACT high
alter vact dc = $vs
alter vwl0 dc = $vs
alter vwr dc = $vs
op
let vb = v(vgnd)*1000
let ifo = i(vmf)*1e6
echo "read: VGND $&vb mV, footer $&ifo uA"
.endc
.end
