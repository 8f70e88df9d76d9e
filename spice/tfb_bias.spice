* tfb_bias reference mirrors

.subckt tfb_bias vdd vss iref pd pdb nbias pbias pstack nstack

* reference diode
XMNREF iref iref vss vss sky130_fd_pr__nfet_01v8 L=4 W=100 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5 $ 10 units of 10/4, 1 uA each, long L for matching

* gate line switches
* Keep iref flowing into its diode in power-down, so the pin is never left open.
XMNPASS nbias pdb iref vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ passes the gate voltage only, no DC current
XMNBOFF nbias pd vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ kills every NMOS mirror

* PMOS master
XMNP pbias nbias vss vss sky130_fd_pr__nfet_01v8 L=4 W=100 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5 $ 10 units, feeds the PMOS diode
XMPB pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=100 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5 $ 10 units of 10/2, 0.2 uA/sq near weak inversion
XMPBOFF pbias pdb vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ kills every PMOS mirror

* stack currents
XMNPS pstack nbias vss vss sky130_fd_pr__nfet_01v8 L=4 W=50 nf=5 ad=8.7 as=8.7 pd=61.74 ps=61.74 $ 5 units sink 5 uA, 0.92 of it left at 0.1 V
XMPNS nstack pbias vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=50 nf=5 ad=8.7 as=8.7 pd=61.74 ps=61.74 $ 5 units source 5 uA, 0.4 V of headroom at ss_cold

* stack holds in power-down
XMPPSON pstack pdb vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds MPF off
XMNNSOFF nstack pd vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds MNF off

.ends tfb_bias
