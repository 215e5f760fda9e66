* hsnm_vgnd: the retention level of the array's virtual ground behind the footer (first run of
* benches/hsnm.py, which adds the models, this sample's mismatch, the cells and the array level).
.option gmin=1e-15
vdd vdd 0 {vdd}
vss vss 0 0
vbl bl 0 {vdd}
vwl wl 0 0
* ACT falls 1 us into the run, from the active operating point, as the control lets it fall
vact act 0 pwl(0 {vdd} 1u {vdd} 1.1u 0)
xa bl bl bl bl bl bl bl bl bl bl bl bl bl bl bl bl bl bl bl bl bl bl bl bl bl bl bl bl bl bl bl bl
+ wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl vgnd vdd vss rrs_array
* stored data: checkerboard, a guess for the first operating point only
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
* replica column: 16 cells, replica bitline at VDD, wordlines low
xr0 bl wl wl vgnd vdd vss rrs_rcell
xr1 bl wl wl vgnd vdd vss rrs_rcell
xr2 bl wl wl vgnd vdd vss rrs_rcell
xr3 bl wl wl vgnd vdd vss rrs_rcell
xr4 bl wl wl vgnd vdd vss rrs_rcell
xr5 bl wl wl vgnd vdd vss rrs_rcell
xr6 bl wl wl vgnd vdd vss rrs_rcell
xr7 bl wl wl vgnd vdd vss rrs_rcell
xr8 bl wl wl vgnd vdd vss rrs_rcell
xr9 bl wl wl vgnd vdd vss rrs_rcell
xr10 bl wl wl vgnd vdd vss rrs_rcell
xr11 bl wl wl vgnd vdd vss rrs_rcell
xr12 bl wl wl vgnd vdd vss rrs_rcell
xr13 bl wl wl vgnd vdd vss rrs_rcell
xr14 bl wl wl vgnd vdd vss rrs_rcell
xr15 bl wl wl vgnd vdd vss rrs_rcell
xf vgnd act vdd vss rrs_footer
.control
set num_threads=1
option klu
* retention VGND by a transient from the active state: a DC continuation in ACT failed to
* converge on some mismatch samples at ff, while gear settles the idle array in large steps
* (the slowest corner, slow_n_fast_p, is within 1 mV of its level after about 150 ms)
option method=gear
save v(vdd) v(vgnd) i(vdd) i(vbl) v(xa.xr0c0.q) v(xa.xr0c0.qb) v(xa.xr15c14.q) v(xa.xr15c14.qb)
tran 10u 240m 0 5m
let vsup = v(vdd)[0]
set vs = "$&vsup"
meas tran vg4 find v(vgnd) at=192m
let n = length(v(vgnd)) - 1
let vg = v(vgnd)[n]
let ia = -(i(vdd)[n] + i(vbl)[n])*1e9
let dqa = abs(v(xa.xr0c0.q)[n] - v(xa.xr0c0.qb)[n])
let dqb = abs(v(xa.xr15c14.qb)[n] - v(xa.xr15c14.q)[n])
let dmin = $vs/2
if dqa < dmin
  echo "error: the array lost its data in retention (xr0c0 dq = $&dqa)"
  quit 1
end
if dqb < dmin
  echo "error: the array lost its data in retention (xr15c14 dq = $&dqb)"
  quit 1
end
* a metastable cell anywhere draws microamps and drags VGND far above the clamp level
let vgmax = $vs/4
if vg > vgmax
  echo "error: VGND $&vg V in retention: some cell sits metastable"
  quit 1
end
let vgm = vg*1000
let vgd = (vg - vg4)*1000
echo "vg_ret_mv = $&vgm"
echo "vg_drift_last_fifth_mv = $&vgd"
echo "i_array_na = $&ia"
echo "vg_ret_v = $&vg"
.endc
