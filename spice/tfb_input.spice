* tfb_input high-gain chopped first stage

.subckt tfb_input vdd vss inp inn gp gn nbias pbias pstack nstack ia iab ib ibb ma mab mb mbb

* input chopper
XCHIA1N g1 ia inp vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ carries the low end of the input range, W=12 keeps the charge that each change drops on g1 and g2 small
XCHIA1P g1 iab inp vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ carries 1.0 V and up at ss_cold, 1.62 V
XCHIA2N g2 ia inn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ same as the inp gate
XCHIA2P g2 iab inn vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ same as the inp gate
XCHIB1N g2 ib inp vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ same as state A
XCHIB1P g2 ibb inp vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ same as state A
XCHIB2N g1 ib inn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ same as state A
XCHIB2P g1 ibb inn vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ same as state A

* input reservoir
* CHI leaves the pair's gates floating in its gap and reconnects them swapped, so the gate
* charge lands on inp. XCIN takes it, so the source sees a few mV and a few nA in place of
* tens of mV and about 20 nA behind 1 kOhm.
XCIN inp vss sky130_fd_pr__cap_mim_m3_1 W=50 L=50 $ 5 pF, about six times the pair's gate oxide (96 um2 a side)

* input pair
XM1 pa g1 tail vss sky130_fd_pr__nfet_01v8_lvt L=1 W=96 nf=6 ad=13.92 as=18.56 pd=97.74 ps=130.32 $ weak inversion at 20 uA, its gate charge sets the phase CHI takes
XM2 pb g2 tail vss sky130_fd_pr__nfet_01v8_lvt L=1 W=96 nf=6 ad=13.92 as=18.56 pd=97.74 ps=130.32 $ twin of M1

* tail
XMT tail nbias vss vss sky130_fd_pr__nfet_01v8 L=4 W=400 nf=40 ad=58 as=60.9 pd=411.6 ps=432.18 $ 40 nbias units, 20 uA a side

* PMOS diodes and mirrors
XPD1 pa pa vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=40 nf=4 ad=5.8 as=8.7 pd=42.9 ps=64.35 $ 0.5 uA/sq, keeps pa 0.2 V above the tail at ss_cold with 1.25 V in
XPD2 pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=40 nf=4 ad=5.8 as=8.7 pd=42.9 ps=64.35 $ twin of PD1
XPO1 o1 pa vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=40 nf=4 ad=5.8 as=8.7 pd=42.9 ps=64.35 $ 1:1 copy of PD1, 40 fF on pa with PD1 for a pole far above the loop
XPO2 o2 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=40 nf=4 ad=5.8 as=8.7 pd=42.9 ps=64.35 $ 1:1 copy of PD2

* output chopper
XCHOA1 o1 mab c1 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1.5 kOhm, 30 mV of PO's headroom at ss_cold
XCHOA2 o2 mab c2 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as CHOA1
XCHOB1 o1 mbb c2 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as state A
XCHOB2 o2 mbb c1 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as state A

* PMOS cascodes
XPC1 dn pcas c1 vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=40 nf=4 ad=5.8 as=8.7 pd=42.9 ps=64.35 $ 1 uA/sq, L=2 so that its threshold spread, which no chopper encloses, halves against L=1
XPC2 gn pcas c2 vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=40 nf=4 ad=5.8 as=8.7 pd=42.9 ps=64.35 $ twin of PC1, small drain on gn

* NMOS cascodes
XNC1 dn ncas s1 vss sky130_fd_pr__nfet_01v8_lvt L=2 W=160 nf=8 ad=23.2 as=27.84 pd=162.9 ps=195.48 $ 0.3 uA/sq, L=2 for the same reason as PC
XNC2 gn ncas s2 vss sky130_fd_pr__nfet_01v8_lvt L=2 W=160 nf=8 ad=23.2 as=27.84 pd=162.9 ps=195.48 $ twin of NC1

* NMOS mirror chopper
XCHNA1 s1 ma m1 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ near vss, full gate drive, a few mV at 24 uA
XCHNA2 s2 ma m2 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as CHNA1
XCHNB1 s1 mb m2 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as state A
XCHNB2 s2 mb m1 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as state A

* NMOS mirror
XNM1 m1 dn vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=32 nf=4 ad=4.64 as=6.96 pd=34.32 ps=51.48 $ MNO's density at 24 uA, so dn sits at gn
XNM2 m2 dn vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=32 nf=4 ad=4.64 as=6.96 pd=34.32 ps=51.48 $ twin of NM1

* floating pair feed and its twin
XPT1 t1 pbias vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=96 nf=8 ad=13.92 as=15.66 pd=99.48 ps=114.9 $ 4.2 uA, weak inversion saturates with 0.19 V at ff_hot, and less current across gp keeps its gds low
XPT2 t2 pbias vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=96 nf=8 ad=13.92 as=15.66 pd=99.48 ps=114.9 $ twin of PT1

* feed chopper
XCHTA1 t1 mab gp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ least gate charge, because each change drops it on gp and dp; about 2 kOhm, 8 mV of PT's 0.19 V at ff_hot and 19 mV of its 0.17 V at fs, 1.62 V, 125 C
XCHTA2 t2 mab dp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as CHTA1
XCHTB1 t1 mbb dp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as state A
XCHTB2 t2 mbb gp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as state A

* floating pair replica
XMPFR dn pstack dp dp sky130_fd_pr__pfet_01v8_lvt L=1 W=40 nf=4 ad=11.6 as=11.6 pd=44.8 ps=44.8 $ MPF's size and source-tied well
XMNFR dp nstack dn vss sky130_fd_pr__nfet_01v8_lvt L=1 W=40 nf=4 ad=11.6 as=11.6 pd=44.8 ps=44.8 $ MNF's size

* PMOS cascode bias
* PB and PC run at one density, so PO keeps the drop across RPB, 0.3 V.
XRPB vdd pbs vss sky130_fd_pr__res_high_po W=0.35 L=72 $ 75 kOhm, 0.3 V at 4 uA
XPB pcas pcas pbs vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ a fifth of PC at a fifth of its current
XPBS pcas nbias vss vss sky130_fd_pr__nfet_01v8 L=4 W=40 nf=4 ad=5.8 as=8.7 pd=42.9 ps=64.35 $ 4 nbias units

* NMOS cascode bias
* NB and NC run at one density, so NM keeps the drop across RNB, 0.27 V.
XNBS ncas pbias vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=30 nf=3 ad=4.35 as=5.8 pd=32.9 ps=43.9 $ 3 pbias units
XNB ncas ncas nbs vss sky130_fd_pr__nfet_01v8_lvt L=2 W=16 nf=2 ad=2.32 as=4.64 pd=18.58 ps=37.16 $ a tenth of NC at a tenth of its current
XRNB nbs vss vss sky130_fd_pr__res_high_po W=0.35 L=86 $ 90 kOhm, 0.27 V at 3 uA

.ends tfb_input
