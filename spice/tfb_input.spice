* tfb_input first stage

.subckt tfb_input vdd vss inp inn gp gn nbias pbias

* input pair
XM1 gp inp tail vss sky130_fd_pr__nfet_01v8_lvt L=1 W=480 nf=24 ad=69.6 as=72.5 pd=487 ps=507.3 $ 15 uA near weak inversion, L=1 for gain at gp
XM2 dm inn tail vss sky130_fd_pr__nfet_01v8_lvt L=1 W=480 nf=24 ad=69.6 as=72.5 pd=487 ps=507.3 $ twin of M1

* mirror load
XM3 dm dm vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=168 nf=6 ad=24.36 as=34.1 pd=171.5 ps=240 $ near MPO density, so its VSD tracks VSG of MPO
XM4 gp dm vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=168 nf=6 ad=24.36 as=34.1 pd=171.5 ps=240 $ L=2 halves its conductance at gp, 1.5 to 2.5 dB of THD when hot

* tail
XMT tail nbias vss vss sky130_fd_pr__nfet_01v8 L=4 W=300 nf=30 ad=43.5 as=46.4 pd=308.7 ps=329.3 $ 30 nbias units, gm1 for the THD at ss_hot

* floating pair feed
XMTS gp pbias vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=100 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5 $ 10 pbias units, saturated 0.19 V below vdd
XMBS gn nbias vss vss sky130_fd_pr__nfet_01v8 L=4 W=100 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5 $ 10 nbias units, twice the stack current

.ends tfb_input
