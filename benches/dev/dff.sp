* dff: dev bench of rrs_dff (function, clock-to-Q, setup, hold, retention leakage).
* CK comes from an inverter pair (last stage wn 40, wp 80) shared by the 71 flops here (about
* 110 ps edges at tt); D, TN and TESTB come through 1 kOhm with 150 ps edges (the setup and hold
* rows' D are ideal ramps); Q and QB carry 10 fF each.
* - functional flop xf: captures D=1, D=0 (TEST=0), then with TESTB=0 captures not TN.
* - clock-to-Q: flops xr / xg capture a rising / falling D set up long before the edge at 5 ns.
* - setup / hold: four rows of 16 flops whose D edge moves in 20 ps steps around the 5 ns edge;
*   a flop passes when Q is past 50% by 1.1 x the nominal clock-to-Q and still right at 6.9 ns.
*   Setup rows: D rises / falls at 5 ns - s (s = -60..240 ps). Hold rows: D, which is set to the
*   wanted value before the edge, changes away at 5 ns + h (h = -50..250 ps). The reported setup
*   (hold) is the smallest s (h) from which every larger step passes, referred to the CK pin's
*   50% point.
* - leakage: four flops on their own supplies hold each (stored, D) pair with CK low (retention).
* Corner: change the .lib section, .temp and vdd together (tt 27 1.8, ss -40 1.62, ff 85 1.98,
* fs -40 1.62, sf 85 1.62).
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8
* Leakage: the transient runs on to 20 us (gear integration, 20 ns steps once idle) so that
* floating stack nodes settle; the current is averaged over 15-20 us.
.option gmin=1e-15 method=gear
.include ../../cells/rrs_dff.sp
vdd vdd 0 {vdd}
vss vss 0 0
* clock: rises at 2 ns and 5 ns (1.5 ns high), at 8 ns and 11 ns for the test-mode checks
vck cks 0 pwl(0 0 1.95n 0 2.05n {vdd} 3.45n {vdd} 3.55n 0 4.95n 0 5.05n {vdd} 6.45n {vdd} 6.55n 0
+ 7.95n 0 8.05n {vdd} 9.45n {vdd} 9.55n 0 10.95n 0 11.05n {vdd} 12.45n {vdd} 12.55n 0)
xcap ckp cks vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcan ckp cks vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xckp ck ckp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.25 ad=23.2 as=23.2 pd=160.58 ps=160.58
xckn ck ckp vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
* test controls: TEST=0 (TESTB=1, TN=1) up to 7 ns; then TESTB=0 with TN=0 at the 8 ns edge
* and TN=1 at the 11 ns edge
vtb tbs 0 pwl(0 {vdd} 7n {vdd} 7.15n 0)
rtb tbs testb 1k
vtn tns 0 pwl(0 {vdd} 7n {vdd} 7.15n 0 9.5n 0 9.65n {vdd})
rtn tns tn 1k
vtest test 0 0
* functional flop: D=1 at the 2 ns edge, D=0 at the 5 ns edge, D=1 (ignored) afterwards
vdf dfs 0 pwl(0 {vdd} 3.5n {vdd} 3.65n 0 6n 0 6.15n {vdd})
rdf dfs df 1k
xf df tn test testb ck qf qbf vdd vss rrs_dff
cqf qf 0 10f
cqbf qbf 0 10f
* clock-to-Q references
vdr dr 0 pwl(0 0 3.6n 0 3.75n {vdd})
vdg dg 0 pwl(0 {vdd} 3.6n {vdd} 3.75n 0)
xr dr tn test testb ck qr qbr vdd vss rrs_dff
xg dg tn test testb ck qg qbg vdd vss rrs_dff
cqr qr 0 10f
cqbr qbr 0 10f
cqg qg 0 10f
cqbg qbg 0 10f
* setup and hold rows (D sources are ideal ramps here: 150 ps edges, 50% at the listed time)
* step 0: setup offset -60 ps, hold offset -50 ps (from the 5 ns source edge)
vsr0 dsr0 0 pwl(0 0 {5n-(-60p)-75p} 0 {5n-(-60p)+75p} {vdd})
vsf0 dsf0 0 pwl(0 {vdd} {5n-(-60p)-75p} {vdd} {5n-(-60p)+75p} 0)
vhf0 dhf0 0 pwl(0 0 3.5n 0 3.65n {vdd} {5n+(-50p)-75p} {vdd} {5n+(-50p)+75p} 0)
vhr0 dhr0 0 pwl(0 {vdd} 3.5n {vdd} 3.65n 0 {5n+(-50p)-75p} 0 {5n+(-50p)+75p} {vdd})
xsr0 dsr0 tn test testb ck qsr0 qbsr0 vdd vss rrs_dff
csr0 qsr0 0 10f
xsf0 dsf0 tn test testb ck qsf0 qbsf0 vdd vss rrs_dff
csf0 qsf0 0 10f
xhf0 dhf0 tn test testb ck qhf0 qbhf0 vdd vss rrs_dff
chf0 qhf0 0 10f
xhr0 dhr0 tn test testb ck qhr0 qbhr0 vdd vss rrs_dff
chr0 qhr0 0 10f
* step 1: setup offset -40 ps, hold offset -30 ps (from the 5 ns source edge)
vsr1 dsr1 0 pwl(0 0 {5n-(-40p)-75p} 0 {5n-(-40p)+75p} {vdd})
vsf1 dsf1 0 pwl(0 {vdd} {5n-(-40p)-75p} {vdd} {5n-(-40p)+75p} 0)
vhf1 dhf1 0 pwl(0 0 3.5n 0 3.65n {vdd} {5n+(-30p)-75p} {vdd} {5n+(-30p)+75p} 0)
vhr1 dhr1 0 pwl(0 {vdd} 3.5n {vdd} 3.65n 0 {5n+(-30p)-75p} 0 {5n+(-30p)+75p} {vdd})
xsr1 dsr1 tn test testb ck qsr1 qbsr1 vdd vss rrs_dff
csr1 qsr1 0 10f
xsf1 dsf1 tn test testb ck qsf1 qbsf1 vdd vss rrs_dff
csf1 qsf1 0 10f
xhf1 dhf1 tn test testb ck qhf1 qbhf1 vdd vss rrs_dff
chf1 qhf1 0 10f
xhr1 dhr1 tn test testb ck qhr1 qbhr1 vdd vss rrs_dff
chr1 qhr1 0 10f
* step 2: setup offset -20 ps, hold offset -10 ps (from the 5 ns source edge)
vsr2 dsr2 0 pwl(0 0 {5n-(-20p)-75p} 0 {5n-(-20p)+75p} {vdd})
vsf2 dsf2 0 pwl(0 {vdd} {5n-(-20p)-75p} {vdd} {5n-(-20p)+75p} 0)
vhf2 dhf2 0 pwl(0 0 3.5n 0 3.65n {vdd} {5n+(-10p)-75p} {vdd} {5n+(-10p)+75p} 0)
vhr2 dhr2 0 pwl(0 {vdd} 3.5n {vdd} 3.65n 0 {5n+(-10p)-75p} 0 {5n+(-10p)+75p} {vdd})
xsr2 dsr2 tn test testb ck qsr2 qbsr2 vdd vss rrs_dff
csr2 qsr2 0 10f
xsf2 dsf2 tn test testb ck qsf2 qbsf2 vdd vss rrs_dff
csf2 qsf2 0 10f
xhf2 dhf2 tn test testb ck qhf2 qbhf2 vdd vss rrs_dff
chf2 qhf2 0 10f
xhr2 dhr2 tn test testb ck qhr2 qbhr2 vdd vss rrs_dff
chr2 qhr2 0 10f
* step 3: setup offset 0 ps, hold offset 10 ps (from the 5 ns source edge)
vsr3 dsr3 0 pwl(0 0 {5n-(0p)-75p} 0 {5n-(0p)+75p} {vdd})
vsf3 dsf3 0 pwl(0 {vdd} {5n-(0p)-75p} {vdd} {5n-(0p)+75p} 0)
vhf3 dhf3 0 pwl(0 0 3.5n 0 3.65n {vdd} {5n+(10p)-75p} {vdd} {5n+(10p)+75p} 0)
vhr3 dhr3 0 pwl(0 {vdd} 3.5n {vdd} 3.65n 0 {5n+(10p)-75p} 0 {5n+(10p)+75p} {vdd})
xsr3 dsr3 tn test testb ck qsr3 qbsr3 vdd vss rrs_dff
csr3 qsr3 0 10f
xsf3 dsf3 tn test testb ck qsf3 qbsf3 vdd vss rrs_dff
csf3 qsf3 0 10f
xhf3 dhf3 tn test testb ck qhf3 qbhf3 vdd vss rrs_dff
chf3 qhf3 0 10f
xhr3 dhr3 tn test testb ck qhr3 qbhr3 vdd vss rrs_dff
chr3 qhr3 0 10f
* step 4: setup offset 20 ps, hold offset 30 ps (from the 5 ns source edge)
vsr4 dsr4 0 pwl(0 0 {5n-(20p)-75p} 0 {5n-(20p)+75p} {vdd})
vsf4 dsf4 0 pwl(0 {vdd} {5n-(20p)-75p} {vdd} {5n-(20p)+75p} 0)
vhf4 dhf4 0 pwl(0 0 3.5n 0 3.65n {vdd} {5n+(30p)-75p} {vdd} {5n+(30p)+75p} 0)
vhr4 dhr4 0 pwl(0 {vdd} 3.5n {vdd} 3.65n 0 {5n+(30p)-75p} 0 {5n+(30p)+75p} {vdd})
xsr4 dsr4 tn test testb ck qsr4 qbsr4 vdd vss rrs_dff
csr4 qsr4 0 10f
xsf4 dsf4 tn test testb ck qsf4 qbsf4 vdd vss rrs_dff
csf4 qsf4 0 10f
xhf4 dhf4 tn test testb ck qhf4 qbhf4 vdd vss rrs_dff
chf4 qhf4 0 10f
xhr4 dhr4 tn test testb ck qhr4 qbhr4 vdd vss rrs_dff
chr4 qhr4 0 10f
* step 5: setup offset 40 ps, hold offset 50 ps (from the 5 ns source edge)
vsr5 dsr5 0 pwl(0 0 {5n-(40p)-75p} 0 {5n-(40p)+75p} {vdd})
vsf5 dsf5 0 pwl(0 {vdd} {5n-(40p)-75p} {vdd} {5n-(40p)+75p} 0)
vhf5 dhf5 0 pwl(0 0 3.5n 0 3.65n {vdd} {5n+(50p)-75p} {vdd} {5n+(50p)+75p} 0)
vhr5 dhr5 0 pwl(0 {vdd} 3.5n {vdd} 3.65n 0 {5n+(50p)-75p} 0 {5n+(50p)+75p} {vdd})
xsr5 dsr5 tn test testb ck qsr5 qbsr5 vdd vss rrs_dff
csr5 qsr5 0 10f
xsf5 dsf5 tn test testb ck qsf5 qbsf5 vdd vss rrs_dff
csf5 qsf5 0 10f
xhf5 dhf5 tn test testb ck qhf5 qbhf5 vdd vss rrs_dff
chf5 qhf5 0 10f
xhr5 dhr5 tn test testb ck qhr5 qbhr5 vdd vss rrs_dff
chr5 qhr5 0 10f
* step 6: setup offset 60 ps, hold offset 70 ps (from the 5 ns source edge)
vsr6 dsr6 0 pwl(0 0 {5n-(60p)-75p} 0 {5n-(60p)+75p} {vdd})
vsf6 dsf6 0 pwl(0 {vdd} {5n-(60p)-75p} {vdd} {5n-(60p)+75p} 0)
vhf6 dhf6 0 pwl(0 0 3.5n 0 3.65n {vdd} {5n+(70p)-75p} {vdd} {5n+(70p)+75p} 0)
vhr6 dhr6 0 pwl(0 {vdd} 3.5n {vdd} 3.65n 0 {5n+(70p)-75p} 0 {5n+(70p)+75p} {vdd})
xsr6 dsr6 tn test testb ck qsr6 qbsr6 vdd vss rrs_dff
csr6 qsr6 0 10f
xsf6 dsf6 tn test testb ck qsf6 qbsf6 vdd vss rrs_dff
csf6 qsf6 0 10f
xhf6 dhf6 tn test testb ck qhf6 qbhf6 vdd vss rrs_dff
chf6 qhf6 0 10f
xhr6 dhr6 tn test testb ck qhr6 qbhr6 vdd vss rrs_dff
chr6 qhr6 0 10f
* step 7: setup offset 80 ps, hold offset 90 ps (from the 5 ns source edge)
vsr7 dsr7 0 pwl(0 0 {5n-(80p)-75p} 0 {5n-(80p)+75p} {vdd})
vsf7 dsf7 0 pwl(0 {vdd} {5n-(80p)-75p} {vdd} {5n-(80p)+75p} 0)
vhf7 dhf7 0 pwl(0 0 3.5n 0 3.65n {vdd} {5n+(90p)-75p} {vdd} {5n+(90p)+75p} 0)
vhr7 dhr7 0 pwl(0 {vdd} 3.5n {vdd} 3.65n 0 {5n+(90p)-75p} 0 {5n+(90p)+75p} {vdd})
xsr7 dsr7 tn test testb ck qsr7 qbsr7 vdd vss rrs_dff
csr7 qsr7 0 10f
xsf7 dsf7 tn test testb ck qsf7 qbsf7 vdd vss rrs_dff
csf7 qsf7 0 10f
xhf7 dhf7 tn test testb ck qhf7 qbhf7 vdd vss rrs_dff
chf7 qhf7 0 10f
xhr7 dhr7 tn test testb ck qhr7 qbhr7 vdd vss rrs_dff
chr7 qhr7 0 10f
* step 8: setup offset 100 ps, hold offset 110 ps (from the 5 ns source edge)
vsr8 dsr8 0 pwl(0 0 {5n-(100p)-75p} 0 {5n-(100p)+75p} {vdd})
vsf8 dsf8 0 pwl(0 {vdd} {5n-(100p)-75p} {vdd} {5n-(100p)+75p} 0)
vhf8 dhf8 0 pwl(0 0 3.5n 0 3.65n {vdd} {5n+(110p)-75p} {vdd} {5n+(110p)+75p} 0)
vhr8 dhr8 0 pwl(0 {vdd} 3.5n {vdd} 3.65n 0 {5n+(110p)-75p} 0 {5n+(110p)+75p} {vdd})
xsr8 dsr8 tn test testb ck qsr8 qbsr8 vdd vss rrs_dff
csr8 qsr8 0 10f
xsf8 dsf8 tn test testb ck qsf8 qbsf8 vdd vss rrs_dff
csf8 qsf8 0 10f
xhf8 dhf8 tn test testb ck qhf8 qbhf8 vdd vss rrs_dff
chf8 qhf8 0 10f
xhr8 dhr8 tn test testb ck qhr8 qbhr8 vdd vss rrs_dff
chr8 qhr8 0 10f
* step 9: setup offset 120 ps, hold offset 130 ps (from the 5 ns source edge)
vsr9 dsr9 0 pwl(0 0 {5n-(120p)-75p} 0 {5n-(120p)+75p} {vdd})
vsf9 dsf9 0 pwl(0 {vdd} {5n-(120p)-75p} {vdd} {5n-(120p)+75p} 0)
vhf9 dhf9 0 pwl(0 0 3.5n 0 3.65n {vdd} {5n+(130p)-75p} {vdd} {5n+(130p)+75p} 0)
vhr9 dhr9 0 pwl(0 {vdd} 3.5n {vdd} 3.65n 0 {5n+(130p)-75p} 0 {5n+(130p)+75p} {vdd})
xsr9 dsr9 tn test testb ck qsr9 qbsr9 vdd vss rrs_dff
csr9 qsr9 0 10f
xsf9 dsf9 tn test testb ck qsf9 qbsf9 vdd vss rrs_dff
csf9 qsf9 0 10f
xhf9 dhf9 tn test testb ck qhf9 qbhf9 vdd vss rrs_dff
chf9 qhf9 0 10f
xhr9 dhr9 tn test testb ck qhr9 qbhr9 vdd vss rrs_dff
chr9 qhr9 0 10f
* step 10: setup offset 140 ps, hold offset 150 ps (from the 5 ns source edge)
vsr10 dsr10 0 pwl(0 0 {5n-(140p)-75p} 0 {5n-(140p)+75p} {vdd})
vsf10 dsf10 0 pwl(0 {vdd} {5n-(140p)-75p} {vdd} {5n-(140p)+75p} 0)
vhf10 dhf10 0 pwl(0 0 3.5n 0 3.65n {vdd} {5n+(150p)-75p} {vdd} {5n+(150p)+75p} 0)
vhr10 dhr10 0 pwl(0 {vdd} 3.5n {vdd} 3.65n 0 {5n+(150p)-75p} 0 {5n+(150p)+75p} {vdd})
xsr10 dsr10 tn test testb ck qsr10 qbsr10 vdd vss rrs_dff
csr10 qsr10 0 10f
xsf10 dsf10 tn test testb ck qsf10 qbsf10 vdd vss rrs_dff
csf10 qsf10 0 10f
xhf10 dhf10 tn test testb ck qhf10 qbhf10 vdd vss rrs_dff
chf10 qhf10 0 10f
xhr10 dhr10 tn test testb ck qhr10 qbhr10 vdd vss rrs_dff
chr10 qhr10 0 10f
* step 11: setup offset 160 ps, hold offset 170 ps (from the 5 ns source edge)
vsr11 dsr11 0 pwl(0 0 {5n-(160p)-75p} 0 {5n-(160p)+75p} {vdd})
vsf11 dsf11 0 pwl(0 {vdd} {5n-(160p)-75p} {vdd} {5n-(160p)+75p} 0)
vhf11 dhf11 0 pwl(0 0 3.5n 0 3.65n {vdd} {5n+(170p)-75p} {vdd} {5n+(170p)+75p} 0)
vhr11 dhr11 0 pwl(0 {vdd} 3.5n {vdd} 3.65n 0 {5n+(170p)-75p} 0 {5n+(170p)+75p} {vdd})
xsr11 dsr11 tn test testb ck qsr11 qbsr11 vdd vss rrs_dff
csr11 qsr11 0 10f
xsf11 dsf11 tn test testb ck qsf11 qbsf11 vdd vss rrs_dff
csf11 qsf11 0 10f
xhf11 dhf11 tn test testb ck qhf11 qbhf11 vdd vss rrs_dff
chf11 qhf11 0 10f
xhr11 dhr11 tn test testb ck qhr11 qbhr11 vdd vss rrs_dff
chr11 qhr11 0 10f
* step 12: setup offset 180 ps, hold offset 190 ps (from the 5 ns source edge)
vsr12 dsr12 0 pwl(0 0 {5n-(180p)-75p} 0 {5n-(180p)+75p} {vdd})
vsf12 dsf12 0 pwl(0 {vdd} {5n-(180p)-75p} {vdd} {5n-(180p)+75p} 0)
vhf12 dhf12 0 pwl(0 0 3.5n 0 3.65n {vdd} {5n+(190p)-75p} {vdd} {5n+(190p)+75p} 0)
vhr12 dhr12 0 pwl(0 {vdd} 3.5n {vdd} 3.65n 0 {5n+(190p)-75p} 0 {5n+(190p)+75p} {vdd})
xsr12 dsr12 tn test testb ck qsr12 qbsr12 vdd vss rrs_dff
csr12 qsr12 0 10f
xsf12 dsf12 tn test testb ck qsf12 qbsf12 vdd vss rrs_dff
csf12 qsf12 0 10f
xhf12 dhf12 tn test testb ck qhf12 qbhf12 vdd vss rrs_dff
chf12 qhf12 0 10f
xhr12 dhr12 tn test testb ck qhr12 qbhr12 vdd vss rrs_dff
chr12 qhr12 0 10f
* step 13: setup offset 200 ps, hold offset 210 ps (from the 5 ns source edge)
vsr13 dsr13 0 pwl(0 0 {5n-(200p)-75p} 0 {5n-(200p)+75p} {vdd})
vsf13 dsf13 0 pwl(0 {vdd} {5n-(200p)-75p} {vdd} {5n-(200p)+75p} 0)
vhf13 dhf13 0 pwl(0 0 3.5n 0 3.65n {vdd} {5n+(210p)-75p} {vdd} {5n+(210p)+75p} 0)
vhr13 dhr13 0 pwl(0 {vdd} 3.5n {vdd} 3.65n 0 {5n+(210p)-75p} 0 {5n+(210p)+75p} {vdd})
xsr13 dsr13 tn test testb ck qsr13 qbsr13 vdd vss rrs_dff
csr13 qsr13 0 10f
xsf13 dsf13 tn test testb ck qsf13 qbsf13 vdd vss rrs_dff
csf13 qsf13 0 10f
xhf13 dhf13 tn test testb ck qhf13 qbhf13 vdd vss rrs_dff
chf13 qhf13 0 10f
xhr13 dhr13 tn test testb ck qhr13 qbhr13 vdd vss rrs_dff
chr13 qhr13 0 10f
* step 14: setup offset 220 ps, hold offset 230 ps (from the 5 ns source edge)
vsr14 dsr14 0 pwl(0 0 {5n-(220p)-75p} 0 {5n-(220p)+75p} {vdd})
vsf14 dsf14 0 pwl(0 {vdd} {5n-(220p)-75p} {vdd} {5n-(220p)+75p} 0)
vhf14 dhf14 0 pwl(0 0 3.5n 0 3.65n {vdd} {5n+(230p)-75p} {vdd} {5n+(230p)+75p} 0)
vhr14 dhr14 0 pwl(0 {vdd} 3.5n {vdd} 3.65n 0 {5n+(230p)-75p} 0 {5n+(230p)+75p} {vdd})
xsr14 dsr14 tn test testb ck qsr14 qbsr14 vdd vss rrs_dff
csr14 qsr14 0 10f
xsf14 dsf14 tn test testb ck qsf14 qbsf14 vdd vss rrs_dff
csf14 qsf14 0 10f
xhf14 dhf14 tn test testb ck qhf14 qbhf14 vdd vss rrs_dff
chf14 qhf14 0 10f
xhr14 dhr14 tn test testb ck qhr14 qbhr14 vdd vss rrs_dff
chr14 qhr14 0 10f
* step 15: setup offset 240 ps, hold offset 250 ps (from the 5 ns source edge)
vsr15 dsr15 0 pwl(0 0 {5n-(240p)-75p} 0 {5n-(240p)+75p} {vdd})
vsf15 dsf15 0 pwl(0 {vdd} {5n-(240p)-75p} {vdd} {5n-(240p)+75p} 0)
vhf15 dhf15 0 pwl(0 0 3.5n 0 3.65n {vdd} {5n+(250p)-75p} {vdd} {5n+(250p)+75p} 0)
vhr15 dhr15 0 pwl(0 {vdd} 3.5n {vdd} 3.65n 0 {5n+(250p)-75p} 0 {5n+(250p)+75p} {vdd})
xsr15 dsr15 tn test testb ck qsr15 qbsr15 vdd vss rrs_dff
csr15 qsr15 0 10f
xsf15 dsf15 tn test testb ck qsf15 qbsf15 vdd vss rrs_dff
csf15 qsf15 0 10f
xhf15 dhf15 tn test testb ck qhf15 qbhf15 vdd vss rrs_dff
chf15 qhf15 0 10f
xhr15 dhr15 tn test testb ck qhr15 qbhr15 vdd vss rrs_dff
chr15 qhr15 0 10f
* retention leakage: (stored, D) = (0,0) (0,1) (1,0) (1,1), stored at the 11 ns edge in normal
* mode (TESTB, TN tied high), D moved at 12 ns; CK low from 12.6 ns
vl0 vl0 0 {vdd}
vl1 vl1 0 {vdd}
vl2 vl2 0 {vdd}
vl3 vl3 0 {vdd}
vd0 dl0 0 0
vd1 dl1 0 pwl(0 0 12n 0 12.15n {vdd})
vd2 dl2 0 pwl(0 {vdd} 12n {vdd} 12.15n 0)
vd3 dl3 0 {vdd}
xl0 dl0 vdd test vdd ck ql0 qbl0 vl0 vss rrs_dff
xl1 dl1 vdd test vdd ck ql1 qbl1 vl1 vss rrs_dff
xl2 dl2 vdd test vdd ck ql2 qbl2 vl2 vss rrs_dff
xl3 dl3 vdd test vdd ck ql3 qbl3 vl3 vss rrs_dff
.control
set num_threads=1
tran 5p 20u 0 20n
let vh = v(vdd)[0]/2
* functional checks (Q and QB sampled 1 ns after each edge)
meas tran f1 find v(qf) at=3n
meas tran f1b find v(qbf) at=3n
meas tran f2 find v(qf) at=6n
meas tran f2b find v(qbf) at=6n
meas tran f3 find v(qf) at=9n
meas tran f4 find v(qf) at=12n
meas tran f4b find v(qbf) at=12n
let ok = (f1 gt 0.9*v(vdd)[0]) and (f1b lt 0.1*v(vdd)[0]) and (f2 lt 0.1*v(vdd)[0]) and (f2b gt 0.9*v(vdd)[0]) and (f3 gt 0.9*v(vdd)[0]) and (f4 lt 0.1*v(vdd)[0]) and (f4b gt 0.9*v(vdd)[0])
if ok
  echo "function = pass"
else
  echo "function = FAIL"
end
* clock edges and clock-to-Q
let lo = 0.1*v(vdd)[0]
let hi = 0.9*v(vdd)[0]
meas tran ck_rise trig v(ck) val=$&lo rise=2 targ v(ck) val=$&hi rise=2
meas tran tcq_rise trig v(ck) val=$&vh rise=2 targ v(qr) val=$&vh rise=1
meas tran tcq_fall trig v(ck) val=$&vh rise=2 targ v(qg) val=$&vh fall=1
meas tran tcqb_fall trig v(ck) val=$&vh rise=2 targ v(qbr) val=$&vh fall=1
meas tran tcqb_rise trig v(ck) val=$&vh rise=2 targ v(qbg) val=$&vh rise=1
meas tran tck when v(ck) = $&vh rise=2
let tlr = tck + 1.1*tcq_rise
let tlf = tck + 1.1*tcq_fall
* setup and hold search: walk from the easy end, stop at the first failure
let su_r = 999
let su_f = 999
let ho_f = 999
let ho_r = 999
let go_sr = 1
let go_sf = 1
let go_hf = 1
let go_hr = 1
foreach k 15 14 13 12 11 10 9 8 7 6 5 4 3 2 1 0
  meas tran a1 find v(qsr$k) at=$&tlr
  meas tran a2 find v(qsr$k) at=6.9n
  let pass = go_sr and (a1 gt vh) and (a2 gt vh)
  if pass
    let su_r = -60 + 20*$k
  else
    let go_sr = 0
  end
  meas tran a1 find v(qsf$k) at=$&tlf
  meas tran a2 find v(qsf$k) at=6.9n
  let pass = go_sf and (a1 lt vh) and (a2 lt vh)
  if pass
    let su_f = -60 + 20*$k
  else
    let go_sf = 0
  end
end
foreach k 15 14 13 12 11 10 9 8 7 6 5 4 3 2 1 0
  meas tran a1 find v(qhf$k) at=$&tlr
  meas tran a2 find v(qhf$k) at=6.9n
  let pass = go_hf and (a1 gt vh) and (a2 gt vh)
  if pass
    let ho_f = -50 + 20*$k
  else
    let go_hf = 0
  end
  meas tran a1 find v(qhr$k) at=$&tlf
  meas tran a2 find v(qhr$k) at=6.9n
  let pass = go_hr and (a1 lt vh) and (a2 lt vh)
  if pass
    let ho_r = -50 + 20*$k
  else
    let go_hr = 0
  end
end
meas tran il0 avg i(vl0) from=15u to=20u
meas tran il1 avg i(vl1) from=15u to=20u
meas tran il2 avg i(vl2) from=15u to=20u
meas tran il3 avg i(vl3) from=15u to=20u
let ck_rise_ps = ck_rise*1e12
let tcq_rise_ps = tcq_rise*1e12
let tcq_fall_ps = tcq_fall*1e12
let tcqb_rise_ps = tcqb_rise*1e12
let tcqb_fall_ps = tcqb_fall*1e12
* offsets were set from the 5 ns source edge; refer them to the CK pin's 50% point
let dck = (tck - 5n)*1e12
let setup_rise_ps = su_r + dck
let setup_fall_ps = su_f + dck
let hold_rise_ps = ho_r - dck
let hold_fall_ps = ho_f - dck
print ck_rise_ps tcq_rise_ps tcq_fall_ps tcqb_rise_ps tcqb_fall_ps
print setup_rise_ps setup_fall_ps hold_rise_ps hold_fall_ps
let leak_00_na = -il0*1e9
let leak_01_na = -il1*1e9
let leak_10_na = -il2*1e9
let leak_11_na = -il3*1e9
print leak_00_na leak_01_na leak_10_na leak_11_na
.endc
.end
