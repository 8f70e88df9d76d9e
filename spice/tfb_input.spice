* tfb_input chopped first stage

.subckt tfb_input vdd vss inp inn gp gn nbias pbias ia iab ib ibb ma mab mb mbb

* input chopper
XCHIA1N g1 ia inp vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=48 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32 $ carries the low end of the input range, W=48 takes back part of the pfet's gate charge
XCHIA1P g1 iab inp vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=48 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32 $ carries 1.0 V and up at ss_cold, 1.62 V
XCHIA2N g2 ia inn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=48 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32 $ same as the inp gate
XCHIA2P g2 iab inn vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=48 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32 $ same as the inp gate
XCHIB1N g2 ib inp vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=48 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32 $ same as state A
XCHIB1P g2 ibb inp vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=48 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32 $ same as state A
XCHIB2N g1 ib inn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=48 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32 $ same as state A
XCHIB2P g1 ibb inn vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=48 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32 $ same as state A

* input pair
XM1 d1 g1 tail vss sky130_fd_pr__nfet_01v8_lvt L=1 W=96 nf=6 ad=13.92 as=18.56 pd=97.74 ps=130.32 $ a fifth of the unchopped pair, still in weak inversion, its gate charge sets the phase CHI takes
XM2 d2 g2 tail vss sky130_fd_pr__nfet_01v8_lvt L=1 W=96 nf=6 ad=13.92 as=18.56 pd=97.74 ps=130.32 $ twin of M1

* drain chopper
XCHDA1N gp ma d1 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lets the pair pull gp to the tail under overdrive
XCHDA1P gp mab d1 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ carries gp near vdd, in series with a current source
XCHDA2N dm ma d2 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the gp side
XCHDA2P dm mab d2 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ same as the gp side
XCHDB1N dm mb d1 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as state A
XCHDB1P dm mbb d1 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ same as state A
XCHDB2N gp mb d2 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as state A
XCHDB2P gp mbb d2 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ same as state A

* mirror headers
* The low-threshold chopper pfets leak about 1.5 uA each into gp at fs, 125 C with their
* gates at vdd, so the mirror's supply is cut instead. The state A header conducts while mab
* is low and the state B header while mbb is low, so both are off only in power-down.
XMHA vm mab vdd vdd sky130_fd_pr__pfet_01v8 L=0.35 W=75 nf=5 ad=10.875 as=13.05 pd=77.9 ps=93.24 $ standard threshold leaks pA off, 4.6 mV common to both mirror devices, narrow for its gate charge at every phase change
XMHB vm mbb vdd vdd sky130_fd_pr__pfet_01v8 L=0.35 W=75 nf=5 ad=10.875 as=13.05 pd=77.9 ps=93.24 $ twin of MHA

* mirror load
XM3 m3 dg vm vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=336 nf=12 ad=48.72 as=56.84 pd=339.48 ps=396.06 $ 30 uA at the density of MPO, 34 to 51 mV more VSG than MPO over the corners
XM4 m4 dg vm vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=336 nf=12 ad=48.72 as=56.84 pd=339.48 ps=396.06 $ twin of M3, L=2 for its conductance at gp

* mirror chopper
XCHMA1 dm mab m3 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ 0.37 kOhm at ff_hot where the mirror has least VSD, wider costs phase at ss_cold_low
XCHMA2 gp mab m4 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ same as the dm side
XCHMB1 gp mbb m3 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ same as state A
XCHMB2 dm mbb m4 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ same as state A

* tail
XMT tail nbias vss vss sky130_fd_pr__nfet_01v8 L=4 W=400 nf=40 ad=58 as=60.9 pd=411.6 ps=432.18 $ 40 nbias units, 20 uA a side gives back the gm1 that the smaller pair lost, for THD at ss_hot

* feed sinks
XMS1 s1 nbias vss vss sky130_fd_pr__nfet_01v8 L=4 W=100 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5 $ 10 nbias units, twice the stack current
XMS2 s2 nbias vss vss sky130_fd_pr__nfet_01v8 L=4 W=100 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5 $ twin of MS1 for dm

* sink chopper
XCHSA1 cg ma s1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ near vss, full gate drive
XCHSA2 cd ma s2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as the gn side
XCHSB1 cd mb s1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as state A
XCHSB2 cg mb s2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as state A

* feed cascodes
XMCG gn ncas cg vss sky130_fd_pr__nfet_01v8_lvt L=4 W=80 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74 $ L=4 holds the sink drains at one voltage with gn 1.34 V below dm, narrow to keep ncas quick at start-up
XMCD dg ncas cd vss sky130_fd_pr__nfet_01v8_lvt L=4 W=80 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74 $ twin of MCG, draws its current through XRS

* diode level shift
* The twin sink's current drops about 44 mV across XRS, so that dm sits near gp's voltage at
* balance. A node difference is not removed by chopping and reaches the input divided by the
* first stage's gain.
XRS dm dg vss sky130_fd_pr__res_high_po W=1.41 L=18 $ about 4.5 kOhm, VSG of M3 less that of MPO at tt

* cascode bias
* A standard diode above low-threshold cascodes leaves the sinks about 0.15 V at every
* corner, because the two thresholds move together.
XMPC ncas pbias vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one pbias unit, 1 uA, off with pbias in power-down
XMPC2 ncas pbias vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ second unit, charges the cascode gates within a microsecond of start-up
XMNC ncas ncas vss vss sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 16 times the cascode density

.ends tfb_input
