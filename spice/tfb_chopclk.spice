* tfb_chopclk chopper clock

.subckt tfb_chopclk vdd vss chclk pdi ia iab ib ibb ma mab mb mbb

* gate chclk with pdi
* The pdi pfet sits at the vdd end of the stack, so in power-down the chclk pfet only moves
* charge between ckn and the floating node above it and draws nothing from vdd.
XCGP1 cgs pdi vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ series pair, L=0.3 for leakage
XCGP2 ckn chclk cgs vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ series pair
XCGN1 ckn chclk vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
XCGN2 ckn pdi vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds ckn low in power-down

* make both clock phases
XCKN ck ckn vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives four transmission gates
XCKP ck ckn vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives four transmission gates
XCKBN ckb ck vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives four transmission gates
XCKBP ckb ck vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives four transmission gates

* invert the reset
XRSN pdb pdi vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static logic
XRSP pdb pdi vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static logic

* divide by two, master open while chclk is low
XMIN a ckb qb vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ input gate
XMIP a ck qb vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ input gate
XMGP1 b a vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand with the reset complement
XMGP2 b pdb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset forces b high
XMGN1 b a mgs vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.2 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, twice the width
XMGN2 mgs pdb vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.2 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair
XMKN af b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper, overdriven through the input gate
XMKP af b vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
XMFN a ck af vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper gate
XMFP a ckb af vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper gate

* hold the state, slave open while chclk is high
XSIN c ck b vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ input gate
XSIP c ckb b vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ input gate
XSGP1 sgs pdi vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, twice the width
XSGP2 q c sgs vdd sky130_fd_pr__pfet_01v8 W=2 L=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair
XSGN1 q c vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ nor with the reset
XSGN2 q pdi vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset forces q low, state A
XSKN cf q vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper, overdriven through the input gate
XSKP cf q vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
XSFN c ckb cf vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper gate
XSFP c ck cf vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper gate

* buffer the state
XQBN qb q vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feeds the master, the CHI logic and the line driver
XQBP qb q vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ feeds the master, the CHI logic and the line driver
XQFN qf qb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static logic
XQFP qf qb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static logic

* drive the delay lines
* The capacitors are nfet gates, which follow the fet corner's oxide (about 4 percent), because
* MIM capacitors at the passives corners widened the gap's spread from 1.6 to 2.4 times.
XD1N drv1 qb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 3 kOhm, small against the line resistors
XD1P drv1 qb vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as the nfet

* delay the CHI make
* The gap line is two RC sections with a threshold between them, so one section rises while
* the other falls. The sum of a rising and a falling crossing hardly moves with the threshold,
* which shifts from 0.38 to 0.55 of the supply over the crossings.
XRG1 drv1 gapline1 vss sky130_fd_pr__res_high_po W=0.35 L=22 $ about 22 kOhm
XCG1 vss gapline1 vss vss sky130_fd_pr__nfet_01v8 W=2.6 L=2.5 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ about 50 fF above threshold
XGT1N gapth1 gapline1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ threshold
XGT1P gapth1 gapline1 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ threshold, drives the next section
XRG2 gapth1 gapline2 vss sky130_fd_pr__res_high_po W=0.35 L=22 $ as the first section
XCG2 vss gapline2 vss vss sky130_fd_pr__nfet_01v8 W=2.6 L=2.5 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ as the first section
XGT2N qd gapline2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ threshold
XGT2P qd gapline2 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ threshold

* place the overlap inside the gap
XRO1 drv1 ovline vss sky130_fd_pr__res_high_po W=0.35 L=10 $ about 10 kOhm
XCO1 vss ovline vss vss sky130_fd_pr__nfet_01v8 W=2.6 L=2.5 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ about 50 fF above threshold
XOT1N tap0 ovline vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ threshold
XOT1P tap0 ovline vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ threshold

* tap the overlap
XTP1N tap1 tap0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow tap, sets the overlap
XTP1P tap1 tap0 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slow tap
XTP2N tap2 tap1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow tap, sets the overlap
XTP2P tap2 tap1 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slow tap
XTP3N tap3 tap2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow tap, sets the overlap
XTP3P tap3 tap2 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slow tap
XTP4N tap4 tap3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow tap, sets the overlap
XTP4P tap4 tap3 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slow tap

* decode CHI, break before make
XGAP1 gas qd vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, twice the width
XGAP2 ga q gas vdd sky130_fd_pr__pfet_01v8 W=2 L=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair
XGAN1 ga q vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static logic
XGAN2 ga qd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static logic
XGBP1 nb qf vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ nand, drives one output stage and the complement
XGBP2 nb qd vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as the other pfet
XGBN1 nb qf gbs vss sky130_fd_pr__nfet_01v8 W=2 L=0.2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair
XGBN2 gbs qd vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair

* decode CHO, CHN and CHT, make before break
XYP1 ys tap3 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, twice the width
XYP2 y tap1 ys vdd sky130_fd_pr__pfet_01v8 W=2 L=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair
XYN1 y tap1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static logic
XYN2 y tap3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static logic
XXP1 xs tap4 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, twice the width
XXP2 x tap0 xs vdd sky130_fd_pr__pfet_01v8 W=2 L=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair
XXN1 x tap0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static logic
XXN2 x tap4 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static logic

* open CHO, CHN and CHT in power-down
XPDAP1 mas pdi vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, twice the width
XPDAP2 mal x mas vdd sky130_fd_pr__pfet_01v8 W=2 L=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair
XPDAN1 mal x vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static logic
XPDAN2 mal pdi vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds ma low in power-down
XPDBP1 mbs pdi vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, twice the width
XPDBP2 mbl y mbs vdd sky130_fd_pr__pfet_01v8 W=2 L=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair
XPDBN1 mbl y vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static logic
XPDBN2 mbl pdi vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds mb low in power-down

* buffer the CHI phases
XNAN na ga vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives one output stage and the complement
XNAP na ga vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=0.3 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as the nfet
XNABN nab na vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one short stage of skew
XNABP nab na vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=0.3 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as the nfet
XNBBN nbb nb vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as nab
XNBBP nbb nb vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=0.3 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as nab

* drive the CHI gates
XIAN ia na vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ edge under 1 ns into 150 fF at ss_cold
XIAP ia na vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.3 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ edge under 1 ns into 150 fF at ss_cold, L=0.3 for leakage
XIABN iab nab vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as ia
XIABP iab nab vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.3 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as ia
XIBN ib nb vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as ia
XIBP ib nb vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.3 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as ia
XIBBN ibb nbb vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as ia
XIBBP ibb nbb vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.3 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as ia

* buffer the CHO, CHN and CHT phases
XNMAN nma mal vss vss sky130_fd_pr__nfet_01v8 W=0.6 L=0.2 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ drives the ma driver and the nmab stage
XNMAP nma mal vdd vdd sky130_fd_pr__pfet_01v8 W=1.8 L=0.3 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ as the nfet
XNMABN nmab nma vss vss sky130_fd_pr__nfet_01v8 W=0.6 L=0.2 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ one short stage of skew, as nma because the mab driver is as small as ma's
XNMABP nmab nma vdd vdd sky130_fd_pr__pfet_01v8 W=1.8 L=0.3 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ as the nfet
XNMBN nmb mbl vss vss sky130_fd_pr__nfet_01v8 W=0.6 L=0.2 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ as nma
XNMBP nmb mbl vdd vdd sky130_fd_pr__pfet_01v8 W=1.8 L=0.3 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ as nma
XNMBBN nmbb nmb vss vss sky130_fd_pr__nfet_01v8 W=0.6 L=0.2 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ as nmab
XNMBBP nmbb nmb vdd vdd sky130_fd_pr__pfet_01v8 W=1.8 L=0.3 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ as nmab

* drive the CHO, CHN and CHT gates
* Keep the mab and mbb drivers no stronger than ma's. A sharper edge drops the switches' charge
* on c1, c2 and gp within 0.1 ns, and XCX on gn and MPO's gate return it through vddo as a
* spike of about 80 uA at ff and fs, 1.98 V, past the 250 uA band of the start-up bench.
XMAN ma nma vss vss sky130_fd_pr__nfet_01v8 W=0.6 L=0.2 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ edge under 1 ns into 50 fF at ss_cold
XMAP ma nma vdd vdd sky130_fd_pr__pfet_01v8 W=2.4 L=0.3 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ edge under 1 ns into 50 fF at ss_cold
XMABN mab nmab vss vss sky130_fd_pr__nfet_01v8 W=0.6 L=0.2 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ as ma, the CHO and CHT gates and their line are about 25 fF
XMABP mab nmab vdd vdd sky130_fd_pr__pfet_01v8 W=2.4 L=0.3 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ as ma
XMBN mb nmb vss vss sky130_fd_pr__nfet_01v8 W=0.6 L=0.2 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ as ma
XMBP mb nmb vdd vdd sky130_fd_pr__pfet_01v8 W=2.4 L=0.3 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ as ma
XMBBN mbb nmbb vss vss sky130_fd_pr__nfet_01v8 W=0.6 L=0.2 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ as mab
XMBBP mbb nmbb vdd vdd sky130_fd_pr__pfet_01v8 W=2.4 L=0.3 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ as mab

.ends tfb_chopclk
