* hsnm_vgnd: the retention level of the array's virtual ground behind the footer (first run of
* benches/hsnm.py, which adds the models, this sample's mismatch and the netlists that the
* macro simulates: the drawn array and replica column as extracted, rrs_rpch and the footer).
* The replica column is the generated level, wired as in the macro in retention: RWL low,
* precharge on (PCHB low), margin mode off.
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
.nodeset v(xa.xr0c0_q)=1.6 v(xa.xr0c0_qb)=0.2 v(xa.xr0c1_q)=0.2 v(xa.xr0c1_qb)=1.6 v(xa.xr0c2_q)=1.6 v(xa.xr0c2_qb)=0.2 v(xa.xr0c3_q)=0.2 v(xa.xr0c3_qb)=1.6 v(xa.xr0c4_q)=1.6 v(xa.xr0c4_qb)=0.2 v(xa.xr0c5_q)=0.2 v(xa.xr0c5_qb)=1.6 v(xa.xr0c6_q)=1.6 v(xa.xr0c6_qb)=0.2 v(xa.xr0c7_q)=0.2 v(xa.xr0c7_qb)=1.6 v(xa.xr0c8_q)=1.6 v(xa.xr0c8_qb)=0.2 v(xa.xr0c9_q)=0.2 v(xa.xr0c9_qb)=1.6 v(xa.xr0c10_q)=1.6 v(xa.xr0c10_qb)=0.2 v(xa.xr0c11_q)=0.2 v(xa.xr0c11_qb)=1.6 v(xa.xr0c12_q)=1.6 v(xa.xr0c12_qb)=0.2 v(xa.xr0c13_q)=0.2 v(xa.xr0c13_qb)=1.6 v(xa.xr0c14_q)=1.6 v(xa.xr0c14_qb)=0.2 v(xa.xr0c15_q)=0.2 v(xa.xr0c15_qb)=1.6
.nodeset v(xa.xr1c0_q)=0.2 v(xa.xr1c0_qb)=1.6 v(xa.xr1c1_q)=1.6 v(xa.xr1c1_qb)=0.2 v(xa.xr1c2_q)=0.2 v(xa.xr1c2_qb)=1.6 v(xa.xr1c3_q)=1.6 v(xa.xr1c3_qb)=0.2 v(xa.xr1c4_q)=0.2 v(xa.xr1c4_qb)=1.6 v(xa.xr1c5_q)=1.6 v(xa.xr1c5_qb)=0.2 v(xa.xr1c6_q)=0.2 v(xa.xr1c6_qb)=1.6 v(xa.xr1c7_q)=1.6 v(xa.xr1c7_qb)=0.2 v(xa.xr1c8_q)=0.2 v(xa.xr1c8_qb)=1.6 v(xa.xr1c9_q)=1.6 v(xa.xr1c9_qb)=0.2 v(xa.xr1c10_q)=0.2 v(xa.xr1c10_qb)=1.6 v(xa.xr1c11_q)=1.6 v(xa.xr1c11_qb)=0.2 v(xa.xr1c12_q)=0.2 v(xa.xr1c12_qb)=1.6 v(xa.xr1c13_q)=1.6 v(xa.xr1c13_qb)=0.2 v(xa.xr1c14_q)=0.2 v(xa.xr1c14_qb)=1.6 v(xa.xr1c15_q)=1.6 v(xa.xr1c15_qb)=0.2
.nodeset v(xa.xr2c0_q)=1.6 v(xa.xr2c0_qb)=0.2 v(xa.xr2c1_q)=0.2 v(xa.xr2c1_qb)=1.6 v(xa.xr2c2_q)=1.6 v(xa.xr2c2_qb)=0.2 v(xa.xr2c3_q)=0.2 v(xa.xr2c3_qb)=1.6 v(xa.xr2c4_q)=1.6 v(xa.xr2c4_qb)=0.2 v(xa.xr2c5_q)=0.2 v(xa.xr2c5_qb)=1.6 v(xa.xr2c6_q)=1.6 v(xa.xr2c6_qb)=0.2 v(xa.xr2c7_q)=0.2 v(xa.xr2c7_qb)=1.6 v(xa.xr2c8_q)=1.6 v(xa.xr2c8_qb)=0.2 v(xa.xr2c9_q)=0.2 v(xa.xr2c9_qb)=1.6 v(xa.xr2c10_q)=1.6 v(xa.xr2c10_qb)=0.2 v(xa.xr2c11_q)=0.2 v(xa.xr2c11_qb)=1.6 v(xa.xr2c12_q)=1.6 v(xa.xr2c12_qb)=0.2 v(xa.xr2c13_q)=0.2 v(xa.xr2c13_qb)=1.6 v(xa.xr2c14_q)=1.6 v(xa.xr2c14_qb)=0.2 v(xa.xr2c15_q)=0.2 v(xa.xr2c15_qb)=1.6
.nodeset v(xa.xr3c0_q)=0.2 v(xa.xr3c0_qb)=1.6 v(xa.xr3c1_q)=1.6 v(xa.xr3c1_qb)=0.2 v(xa.xr3c2_q)=0.2 v(xa.xr3c2_qb)=1.6 v(xa.xr3c3_q)=1.6 v(xa.xr3c3_qb)=0.2 v(xa.xr3c4_q)=0.2 v(xa.xr3c4_qb)=1.6 v(xa.xr3c5_q)=1.6 v(xa.xr3c5_qb)=0.2 v(xa.xr3c6_q)=0.2 v(xa.xr3c6_qb)=1.6 v(xa.xr3c7_q)=1.6 v(xa.xr3c7_qb)=0.2 v(xa.xr3c8_q)=0.2 v(xa.xr3c8_qb)=1.6 v(xa.xr3c9_q)=1.6 v(xa.xr3c9_qb)=0.2 v(xa.xr3c10_q)=0.2 v(xa.xr3c10_qb)=1.6 v(xa.xr3c11_q)=1.6 v(xa.xr3c11_qb)=0.2 v(xa.xr3c12_q)=0.2 v(xa.xr3c12_qb)=1.6 v(xa.xr3c13_q)=1.6 v(xa.xr3c13_qb)=0.2 v(xa.xr3c14_q)=0.2 v(xa.xr3c14_qb)=1.6 v(xa.xr3c15_q)=1.6 v(xa.xr3c15_qb)=0.2
.nodeset v(xa.xr4c0_q)=1.6 v(xa.xr4c0_qb)=0.2 v(xa.xr4c1_q)=0.2 v(xa.xr4c1_qb)=1.6 v(xa.xr4c2_q)=1.6 v(xa.xr4c2_qb)=0.2 v(xa.xr4c3_q)=0.2 v(xa.xr4c3_qb)=1.6 v(xa.xr4c4_q)=1.6 v(xa.xr4c4_qb)=0.2 v(xa.xr4c5_q)=0.2 v(xa.xr4c5_qb)=1.6 v(xa.xr4c6_q)=1.6 v(xa.xr4c6_qb)=0.2 v(xa.xr4c7_q)=0.2 v(xa.xr4c7_qb)=1.6 v(xa.xr4c8_q)=1.6 v(xa.xr4c8_qb)=0.2 v(xa.xr4c9_q)=0.2 v(xa.xr4c9_qb)=1.6 v(xa.xr4c10_q)=1.6 v(xa.xr4c10_qb)=0.2 v(xa.xr4c11_q)=0.2 v(xa.xr4c11_qb)=1.6 v(xa.xr4c12_q)=1.6 v(xa.xr4c12_qb)=0.2 v(xa.xr4c13_q)=0.2 v(xa.xr4c13_qb)=1.6 v(xa.xr4c14_q)=1.6 v(xa.xr4c14_qb)=0.2 v(xa.xr4c15_q)=0.2 v(xa.xr4c15_qb)=1.6
.nodeset v(xa.xr5c0_q)=0.2 v(xa.xr5c0_qb)=1.6 v(xa.xr5c1_q)=1.6 v(xa.xr5c1_qb)=0.2 v(xa.xr5c2_q)=0.2 v(xa.xr5c2_qb)=1.6 v(xa.xr5c3_q)=1.6 v(xa.xr5c3_qb)=0.2 v(xa.xr5c4_q)=0.2 v(xa.xr5c4_qb)=1.6 v(xa.xr5c5_q)=1.6 v(xa.xr5c5_qb)=0.2 v(xa.xr5c6_q)=0.2 v(xa.xr5c6_qb)=1.6 v(xa.xr5c7_q)=1.6 v(xa.xr5c7_qb)=0.2 v(xa.xr5c8_q)=0.2 v(xa.xr5c8_qb)=1.6 v(xa.xr5c9_q)=1.6 v(xa.xr5c9_qb)=0.2 v(xa.xr5c10_q)=0.2 v(xa.xr5c10_qb)=1.6 v(xa.xr5c11_q)=1.6 v(xa.xr5c11_qb)=0.2 v(xa.xr5c12_q)=0.2 v(xa.xr5c12_qb)=1.6 v(xa.xr5c13_q)=1.6 v(xa.xr5c13_qb)=0.2 v(xa.xr5c14_q)=0.2 v(xa.xr5c14_qb)=1.6 v(xa.xr5c15_q)=1.6 v(xa.xr5c15_qb)=0.2
.nodeset v(xa.xr6c0_q)=1.6 v(xa.xr6c0_qb)=0.2 v(xa.xr6c1_q)=0.2 v(xa.xr6c1_qb)=1.6 v(xa.xr6c2_q)=1.6 v(xa.xr6c2_qb)=0.2 v(xa.xr6c3_q)=0.2 v(xa.xr6c3_qb)=1.6 v(xa.xr6c4_q)=1.6 v(xa.xr6c4_qb)=0.2 v(xa.xr6c5_q)=0.2 v(xa.xr6c5_qb)=1.6 v(xa.xr6c6_q)=1.6 v(xa.xr6c6_qb)=0.2 v(xa.xr6c7_q)=0.2 v(xa.xr6c7_qb)=1.6 v(xa.xr6c8_q)=1.6 v(xa.xr6c8_qb)=0.2 v(xa.xr6c9_q)=0.2 v(xa.xr6c9_qb)=1.6 v(xa.xr6c10_q)=1.6 v(xa.xr6c10_qb)=0.2 v(xa.xr6c11_q)=0.2 v(xa.xr6c11_qb)=1.6 v(xa.xr6c12_q)=1.6 v(xa.xr6c12_qb)=0.2 v(xa.xr6c13_q)=0.2 v(xa.xr6c13_qb)=1.6 v(xa.xr6c14_q)=1.6 v(xa.xr6c14_qb)=0.2 v(xa.xr6c15_q)=0.2 v(xa.xr6c15_qb)=1.6
.nodeset v(xa.xr7c0_q)=0.2 v(xa.xr7c0_qb)=1.6 v(xa.xr7c1_q)=1.6 v(xa.xr7c1_qb)=0.2 v(xa.xr7c2_q)=0.2 v(xa.xr7c2_qb)=1.6 v(xa.xr7c3_q)=1.6 v(xa.xr7c3_qb)=0.2 v(xa.xr7c4_q)=0.2 v(xa.xr7c4_qb)=1.6 v(xa.xr7c5_q)=1.6 v(xa.xr7c5_qb)=0.2 v(xa.xr7c6_q)=0.2 v(xa.xr7c6_qb)=1.6 v(xa.xr7c7_q)=1.6 v(xa.xr7c7_qb)=0.2 v(xa.xr7c8_q)=0.2 v(xa.xr7c8_qb)=1.6 v(xa.xr7c9_q)=1.6 v(xa.xr7c9_qb)=0.2 v(xa.xr7c10_q)=0.2 v(xa.xr7c10_qb)=1.6 v(xa.xr7c11_q)=1.6 v(xa.xr7c11_qb)=0.2 v(xa.xr7c12_q)=0.2 v(xa.xr7c12_qb)=1.6 v(xa.xr7c13_q)=1.6 v(xa.xr7c13_qb)=0.2 v(xa.xr7c14_q)=0.2 v(xa.xr7c14_qb)=1.6 v(xa.xr7c15_q)=1.6 v(xa.xr7c15_qb)=0.2
.nodeset v(xa.xr8c0_q)=1.6 v(xa.xr8c0_qb)=0.2 v(xa.xr8c1_q)=0.2 v(xa.xr8c1_qb)=1.6 v(xa.xr8c2_q)=1.6 v(xa.xr8c2_qb)=0.2 v(xa.xr8c3_q)=0.2 v(xa.xr8c3_qb)=1.6 v(xa.xr8c4_q)=1.6 v(xa.xr8c4_qb)=0.2 v(xa.xr8c5_q)=0.2 v(xa.xr8c5_qb)=1.6 v(xa.xr8c6_q)=1.6 v(xa.xr8c6_qb)=0.2 v(xa.xr8c7_q)=0.2 v(xa.xr8c7_qb)=1.6 v(xa.xr8c8_q)=1.6 v(xa.xr8c8_qb)=0.2 v(xa.xr8c9_q)=0.2 v(xa.xr8c9_qb)=1.6 v(xa.xr8c10_q)=1.6 v(xa.xr8c10_qb)=0.2 v(xa.xr8c11_q)=0.2 v(xa.xr8c11_qb)=1.6 v(xa.xr8c12_q)=1.6 v(xa.xr8c12_qb)=0.2 v(xa.xr8c13_q)=0.2 v(xa.xr8c13_qb)=1.6 v(xa.xr8c14_q)=1.6 v(xa.xr8c14_qb)=0.2 v(xa.xr8c15_q)=0.2 v(xa.xr8c15_qb)=1.6
.nodeset v(xa.xr9c0_q)=0.2 v(xa.xr9c0_qb)=1.6 v(xa.xr9c1_q)=1.6 v(xa.xr9c1_qb)=0.2 v(xa.xr9c2_q)=0.2 v(xa.xr9c2_qb)=1.6 v(xa.xr9c3_q)=1.6 v(xa.xr9c3_qb)=0.2 v(xa.xr9c4_q)=0.2 v(xa.xr9c4_qb)=1.6 v(xa.xr9c5_q)=1.6 v(xa.xr9c5_qb)=0.2 v(xa.xr9c6_q)=0.2 v(xa.xr9c6_qb)=1.6 v(xa.xr9c7_q)=1.6 v(xa.xr9c7_qb)=0.2 v(xa.xr9c8_q)=0.2 v(xa.xr9c8_qb)=1.6 v(xa.xr9c9_q)=1.6 v(xa.xr9c9_qb)=0.2 v(xa.xr9c10_q)=0.2 v(xa.xr9c10_qb)=1.6 v(xa.xr9c11_q)=1.6 v(xa.xr9c11_qb)=0.2 v(xa.xr9c12_q)=0.2 v(xa.xr9c12_qb)=1.6 v(xa.xr9c13_q)=1.6 v(xa.xr9c13_qb)=0.2 v(xa.xr9c14_q)=0.2 v(xa.xr9c14_qb)=1.6 v(xa.xr9c15_q)=1.6 v(xa.xr9c15_qb)=0.2
.nodeset v(xa.xr10c0_q)=1.6 v(xa.xr10c0_qb)=0.2 v(xa.xr10c1_q)=0.2 v(xa.xr10c1_qb)=1.6 v(xa.xr10c2_q)=1.6 v(xa.xr10c2_qb)=0.2 v(xa.xr10c3_q)=0.2 v(xa.xr10c3_qb)=1.6 v(xa.xr10c4_q)=1.6 v(xa.xr10c4_qb)=0.2 v(xa.xr10c5_q)=0.2 v(xa.xr10c5_qb)=1.6 v(xa.xr10c6_q)=1.6 v(xa.xr10c6_qb)=0.2 v(xa.xr10c7_q)=0.2 v(xa.xr10c7_qb)=1.6 v(xa.xr10c8_q)=1.6 v(xa.xr10c8_qb)=0.2 v(xa.xr10c9_q)=0.2 v(xa.xr10c9_qb)=1.6 v(xa.xr10c10_q)=1.6 v(xa.xr10c10_qb)=0.2 v(xa.xr10c11_q)=0.2 v(xa.xr10c11_qb)=1.6 v(xa.xr10c12_q)=1.6 v(xa.xr10c12_qb)=0.2 v(xa.xr10c13_q)=0.2 v(xa.xr10c13_qb)=1.6 v(xa.xr10c14_q)=1.6 v(xa.xr10c14_qb)=0.2 v(xa.xr10c15_q)=0.2 v(xa.xr10c15_qb)=1.6
.nodeset v(xa.xr11c0_q)=0.2 v(xa.xr11c0_qb)=1.6 v(xa.xr11c1_q)=1.6 v(xa.xr11c1_qb)=0.2 v(xa.xr11c2_q)=0.2 v(xa.xr11c2_qb)=1.6 v(xa.xr11c3_q)=1.6 v(xa.xr11c3_qb)=0.2 v(xa.xr11c4_q)=0.2 v(xa.xr11c4_qb)=1.6 v(xa.xr11c5_q)=1.6 v(xa.xr11c5_qb)=0.2 v(xa.xr11c6_q)=0.2 v(xa.xr11c6_qb)=1.6 v(xa.xr11c7_q)=1.6 v(xa.xr11c7_qb)=0.2 v(xa.xr11c8_q)=0.2 v(xa.xr11c8_qb)=1.6 v(xa.xr11c9_q)=1.6 v(xa.xr11c9_qb)=0.2 v(xa.xr11c10_q)=0.2 v(xa.xr11c10_qb)=1.6 v(xa.xr11c11_q)=1.6 v(xa.xr11c11_qb)=0.2 v(xa.xr11c12_q)=0.2 v(xa.xr11c12_qb)=1.6 v(xa.xr11c13_q)=1.6 v(xa.xr11c13_qb)=0.2 v(xa.xr11c14_q)=0.2 v(xa.xr11c14_qb)=1.6 v(xa.xr11c15_q)=1.6 v(xa.xr11c15_qb)=0.2
.nodeset v(xa.xr12c0_q)=1.6 v(xa.xr12c0_qb)=0.2 v(xa.xr12c1_q)=0.2 v(xa.xr12c1_qb)=1.6 v(xa.xr12c2_q)=1.6 v(xa.xr12c2_qb)=0.2 v(xa.xr12c3_q)=0.2 v(xa.xr12c3_qb)=1.6 v(xa.xr12c4_q)=1.6 v(xa.xr12c4_qb)=0.2 v(xa.xr12c5_q)=0.2 v(xa.xr12c5_qb)=1.6 v(xa.xr12c6_q)=1.6 v(xa.xr12c6_qb)=0.2 v(xa.xr12c7_q)=0.2 v(xa.xr12c7_qb)=1.6 v(xa.xr12c8_q)=1.6 v(xa.xr12c8_qb)=0.2 v(xa.xr12c9_q)=0.2 v(xa.xr12c9_qb)=1.6 v(xa.xr12c10_q)=1.6 v(xa.xr12c10_qb)=0.2 v(xa.xr12c11_q)=0.2 v(xa.xr12c11_qb)=1.6 v(xa.xr12c12_q)=1.6 v(xa.xr12c12_qb)=0.2 v(xa.xr12c13_q)=0.2 v(xa.xr12c13_qb)=1.6 v(xa.xr12c14_q)=1.6 v(xa.xr12c14_qb)=0.2 v(xa.xr12c15_q)=0.2 v(xa.xr12c15_qb)=1.6
.nodeset v(xa.xr13c0_q)=0.2 v(xa.xr13c0_qb)=1.6 v(xa.xr13c1_q)=1.6 v(xa.xr13c1_qb)=0.2 v(xa.xr13c2_q)=0.2 v(xa.xr13c2_qb)=1.6 v(xa.xr13c3_q)=1.6 v(xa.xr13c3_qb)=0.2 v(xa.xr13c4_q)=0.2 v(xa.xr13c4_qb)=1.6 v(xa.xr13c5_q)=1.6 v(xa.xr13c5_qb)=0.2 v(xa.xr13c6_q)=0.2 v(xa.xr13c6_qb)=1.6 v(xa.xr13c7_q)=1.6 v(xa.xr13c7_qb)=0.2 v(xa.xr13c8_q)=0.2 v(xa.xr13c8_qb)=1.6 v(xa.xr13c9_q)=1.6 v(xa.xr13c9_qb)=0.2 v(xa.xr13c10_q)=0.2 v(xa.xr13c10_qb)=1.6 v(xa.xr13c11_q)=1.6 v(xa.xr13c11_qb)=0.2 v(xa.xr13c12_q)=0.2 v(xa.xr13c12_qb)=1.6 v(xa.xr13c13_q)=1.6 v(xa.xr13c13_qb)=0.2 v(xa.xr13c14_q)=0.2 v(xa.xr13c14_qb)=1.6 v(xa.xr13c15_q)=1.6 v(xa.xr13c15_qb)=0.2
.nodeset v(xa.xr14c0_q)=1.6 v(xa.xr14c0_qb)=0.2 v(xa.xr14c1_q)=0.2 v(xa.xr14c1_qb)=1.6 v(xa.xr14c2_q)=1.6 v(xa.xr14c2_qb)=0.2 v(xa.xr14c3_q)=0.2 v(xa.xr14c3_qb)=1.6 v(xa.xr14c4_q)=1.6 v(xa.xr14c4_qb)=0.2 v(xa.xr14c5_q)=0.2 v(xa.xr14c5_qb)=1.6 v(xa.xr14c6_q)=1.6 v(xa.xr14c6_qb)=0.2 v(xa.xr14c7_q)=0.2 v(xa.xr14c7_qb)=1.6 v(xa.xr14c8_q)=1.6 v(xa.xr14c8_qb)=0.2 v(xa.xr14c9_q)=0.2 v(xa.xr14c9_qb)=1.6 v(xa.xr14c10_q)=1.6 v(xa.xr14c10_qb)=0.2 v(xa.xr14c11_q)=0.2 v(xa.xr14c11_qb)=1.6 v(xa.xr14c12_q)=1.6 v(xa.xr14c12_qb)=0.2 v(xa.xr14c13_q)=0.2 v(xa.xr14c13_qb)=1.6 v(xa.xr14c14_q)=1.6 v(xa.xr14c14_qb)=0.2 v(xa.xr14c15_q)=0.2 v(xa.xr14c15_qb)=1.6
.nodeset v(xa.xr15c0_q)=0.2 v(xa.xr15c0_qb)=1.6 v(xa.xr15c1_q)=1.6 v(xa.xr15c1_qb)=0.2 v(xa.xr15c2_q)=0.2 v(xa.xr15c2_qb)=1.6 v(xa.xr15c3_q)=1.6 v(xa.xr15c3_qb)=0.2 v(xa.xr15c4_q)=0.2 v(xa.xr15c4_qb)=1.6 v(xa.xr15c5_q)=1.6 v(xa.xr15c5_qb)=0.2 v(xa.xr15c6_q)=0.2 v(xa.xr15c6_qb)=1.6 v(xa.xr15c7_q)=1.6 v(xa.xr15c7_qb)=0.2 v(xa.xr15c8_q)=0.2 v(xa.xr15c8_qb)=1.6 v(xa.xr15c9_q)=1.6 v(xa.xr15c9_qb)=0.2 v(xa.xr15c10_q)=0.2 v(xa.xr15c10_qb)=1.6 v(xa.xr15c11_q)=1.6 v(xa.xr15c11_qb)=0.2 v(xa.xr15c12_q)=0.2 v(xa.xr15c12_qb)=1.6 v(xa.xr15c13_q)=1.6 v(xa.xr15c13_qb)=0.2 v(xa.xr15c14_q)=0.2 v(xa.xr15c14_qb)=1.6 v(xa.xr15c15_q)=1.6 v(xa.xr15c15_qb)=0.2
* replica column as generated: RBL at VDD, RWL low, precharge on, margin mode off
xrep bl rblf wl vss vss vdd vgnd vdd vss rrs_replica
xf vgnd act vdd vss rrs_footer
.control
set num_threads=1
option klu
* KLU pivots at 0.1 of the column's largest entry (design notes)
option pivrel=0.1
* retention VGND by a transient from the active state: a DC continuation in ACT failed to
* converge on some mismatch samples at ff, while gear settles the idle array in large steps
* (the slowest corner, slow_n_fast_p, is within 1 mV of its level after about 150 ms)
option method=gear
save v(vdd) v(vgnd) i(vdd) i(vbl) v(xa.xr0c0_q) v(xa.xr0c0_qb) v(xa.xr15c14_q) v(xa.xr15c14_qb)
tran 10u 240m 0 5m
let vsup = v(vdd)[0]
set vs = "$&vsup"
meas tran vg4 find v(vgnd) at=192m
let n = length(v(vgnd)) - 1
let vg = v(vgnd)[n]
let ia = -(i(vdd)[n] + i(vbl)[n])*1e9
let dqa = abs(v(xa.xr0c0_q)[n] - v(xa.xr0c0_qb)[n])
let dqb = abs(v(xa.xr15c14_qb)[n] - v(xa.xr15c14_q)[n])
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
