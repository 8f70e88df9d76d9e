* tfb_replica IQ monitor replica

.subckt tfb_replica vdd vss in nbias pbias ren renb iqrep

* local bias lines
XNBPASS nbias_local ren nbias vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes the gate voltage only, no DC current
XNBOFF nbias_local renb vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ kills every NMOS mirror of the replica
XPBPASS pbias_local ren pbias vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nfet, pbias sits 0.5 to 1.2 V above vss
XPBOFF pbias_local ren vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ kills every PMOS mirror of the replica

* input pair
XM1 gp in tail vss sky130_fd_pr__nfet_01v8_lvt L=1 W=24 nf=2 ad=3.48 as=6.96 pd=24.58 ps=37.16 $ 1/20 of M1
XM2 dm out tail vss sky130_fd_pr__nfet_01v8_lvt L=1 W=24 nf=2 ad=3.48 as=6.96 pd=24.58 ps=37.16 $ twin of M1, closes the loop on out

* mirror load
XM3 dm dm vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=8.4 nf=1 ad=2.436 as=2.436 pd=17.38 ps=17.38 $ 1/20 of M3
XM4 gp dm vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=8.4 nf=1 ad=2.436 as=2.436 pd=17.38 ps=17.38 $ 1/20 of M4

* tail
XMT tail nbias_local vss vss sky130_fd_pr__nfet_01v8 L=4 W=15 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ 1.5 uA, within 1 percent of 1/20 of MT

* floating pair feed
* Currents below one reference unit are made of units in series, because a single narrow
* device of the kit misses the ratio by 10 to 60 percent.
XMTS1 tsmid pbias_local vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ pbias unit, two in series give 0.5 uA
XMTS2 gp pbias_local tsmid vdd sky130_fd_pr__pfet_01v8 L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ second unit of the top source
XMBS1 gn nbias_local bsmid vss sky130_fd_pr__nfet_01v8 L=4 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ nbias unit, two in series give 0.5 uA
XMBS2 bsmid nbias_local vss vss sky130_fd_pr__nfet_01v8 L=4 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ second unit of the bottom sink

* stack currents
* The PMOS stack runs at 1/10 of the main stack current and the NMOS stack at 1/5, so
* MN7's copy stays above the kit's minimum width and its source is one whole pbias unit.
* Two pbias units in series run up to 5 percent high when hot. Every stack device and its
* translinear partner keep the main stage's densities.
XMPS1 pstack nbias_local psmid vss sky130_fd_pr__nfet_01v8 L=4 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ nbias unit, two in series sink 0.5 uA
XMPS2 psmid nbias_local vss vss sky130_fd_pr__nfet_01v8 L=4 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ second unit of the stack sink
XMNS nstack pbias_local vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one pbias unit sources 1 uA

* stack holds
XPSON pstack ren vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the floating PMOS off
XNSOFF nstack renb vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the floating NMOS off

* header
XMPH vddh renb vdd vdd sky130_fd_pr__pfet_01v8 L=0.2 W=200 nf=10 ad=29 as=34.8 pd=202.9 ps=223.5 $ 1/20 of MPH, same drop at IQ/20

* PMOS stack
* The kit's threshold follows the width of each instance, so every translinear partner is
* built from separate instances of its partner's size.
XMP5 pmid pmid vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.75 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 0.5 uA at MP5 density, one MPO unit
XMP6A pstack pstack pmid pmid sky130_fd_pr__pfet_01v8_lvt L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ MPF size, two carry the stack at MP6 density
XMP6B pstack pstack pmid pmid sky130_fd_pr__pfet_01v8_lvt L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ second half of MP6

* NMOS stack
XMN7 nmid nmid vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ 1 uA at MN7 density, one MNO unit
XMN8A nstack nstack nmid vss sky130_fd_pr__nfet_01v8_lvt L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ MNF size, four carry the stack at MN8 density
XMN8B nstack nstack nmid vss sky130_fd_pr__nfet_01v8_lvt L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ second quarter of MN8
XMN8C nstack nstack nmid vss sky130_fd_pr__nfet_01v8_lvt L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ third quarter of MN8
XMN8D nstack nstack nmid vss sky130_fd_pr__nfet_01v8_lvt L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ fourth quarter of MN8

* floating pair
XMPF gn pstack gp gp sky130_fd_pr__pfet_01v8_lvt L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 0.25 uA, 1/20 of MPF
XMNF gp nstack gn vss sky130_fd_pr__nfet_01v8_lvt L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 0.25 uA, 1/20 of MNF

* output PMOS, ten MP5 units
XMPO0 out gp vddh vdd sky130_fd_pr__pfet_01v8_lvt L=0.75 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ MP5 unit
XMPO1 out gp vddh vdd sky130_fd_pr__pfet_01v8_lvt L=0.75 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ MP5 unit
XMPO2 out gp vddh vdd sky130_fd_pr__pfet_01v8_lvt L=0.75 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ MP5 unit
XMPO3 out gp vddh vdd sky130_fd_pr__pfet_01v8_lvt L=0.75 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ MP5 unit
XMPO4 out gp vddh vdd sky130_fd_pr__pfet_01v8_lvt L=0.75 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ MP5 unit
XMPO5 out gp vddh vdd sky130_fd_pr__pfet_01v8_lvt L=0.75 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ MP5 unit
XMPO6 out gp vddh vdd sky130_fd_pr__pfet_01v8_lvt L=0.75 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ MP5 unit
XMPO7 out gp vddh vdd sky130_fd_pr__pfet_01v8_lvt L=0.75 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ MP5 unit
XMPO8 out gp vddh vdd sky130_fd_pr__pfet_01v8_lvt L=0.75 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ MP5 unit
XMPO9 out gp vddh vdd sky130_fd_pr__pfet_01v8_lvt L=0.75 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ MP5 unit

* output NMOS, five MN7 units
XMNO0 out gn vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ MN7 unit
XMNO1 out gn vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ MN7 unit
XMNO2 out gn vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ MN7 unit
XMNO3 out gn vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ MN7 unit
XMNO4 out gn vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ MN7 unit

* monitor NMOS, a copy of the output NMOS
XMNM0 iqrep gn vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ MN7 unit
XMNM1 iqrep gn vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ MN7 unit
XMNM2 iqrep gn vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ MN7 unit
XMNM3 iqrep gn vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ MN7 unit
XMNM4 iqrep gn vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ MN7 unit

* gate parks
XPULLP gp ren vddh vdd sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gp collapses with vddh behind the header, as in power-down
XPULLN gn renb vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the output and monitor NMOS off

* Miller compensation
* The nulling resistors are a quarter of the scaled value. With only drains on out, the
* scaled value leaves the loop gain flat near 0 dB up to 150 MHz and 5.6 dB of gain margin.
XCP out cpz sky130_fd_pr__cap_mim_m3_1 W=7.04 L=7.04 $ 103 fF, set with the nulling resistor for the replica's own loop
XRP cpz gp vss sky130_fd_pr__res_high_po W=0.35 L=20 $ 21 kOhm, zero near 70 MHz, 67 deg and 21 dB of gain margin at ff_hot
XCN out cnz sky130_fd_pr__cap_mim_m3_1 W=7.04 L=7.04 $ other half of Cc
XRN cnz gn vss sky130_fd_pr__res_high_po W=0.35 L=20 $ same zero on the NMOS side

.ends tfb_replica
