* tfb_core output stage and class-AB control

.subckt tfb_core vdd vddo vss gp gn out pstack nstack iqrep

* output pair
XMPO out gp vddo vddo sky130_fd_pr__pfet_01v8_lvt L=0.75 W=420 nf=20 ad=121.8 as=121.8 pd=432 ps=432 $ 20 MP5 units, 4.2 mA in triode at ss_hot, the tightest drive row
XMNO out gn vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=160 nf=20 ad=46.4 as=46.4 pd=172 ps=172 $ 20 MN7 units, matched L to MN7, 13 mA in triode at ss_hot

* PMOS stack
XMP5 pmid pmid vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.75 W=21 nf=1 ad=6.09 as=6.09 pd=42.6 ps=42.6 $ one MPO unit, L=0.75 halves the DIBL drift of L=0.5
XMP6 pstack pstack pmid pmid sky130_fd_pr__pfet_01v8_lvt L=1 W=100 nf=10 ad=29 as=29 pd=112 ps=112 $ twin of MPF, own well keeps 0.28 V for the sink at ss_cold

* NMOS stack
XMN7 nmid nmid vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ one MNO unit, 0.31 uA/sq
XMN8 nstack nstack nmid vss sky130_fd_pr__nfet_01v8_lvt L=1 W=100 nf=10 ad=29 as=29 pd=112 ps=112 $ twin of MNF, 0.05 uA/sq

* floating pair
XMPF gn pstack gp gp sky130_fd_pr__pfet_01v8_lvt L=1 W=100 nf=10 ad=29 as=29 pd=112 ps=112 $ matches MP6, well tied to its source like MP6
XMNF gp nstack gn vss sky130_fd_pr__nfet_01v8_lvt L=1 W=100 nf=10 ad=29 as=29 pd=112 ps=112 $ matches MN8

* quiescent replica
XMNR iqrep gn vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ one MNO unit, IQ/20

.ends tfb_core
