* tfb_comp Miller compensation

.subckt tfb_comp vss gp gn out vddh

* gp branch
XCP out cpz sky130_fd_pr__cap_mim_m3_1 W=37 L=37 $ 2.75 pF, half of Cc, 57 deg or more at the cold low-supply crossings with extracted core
XRP cpz gp vss sky130_fd_pr__res_high_po W=1.41 L=24 $ about 6 kOhm, left-half-plane zero near the unity-gain frequency

* gn branch
XCN out cnz sky130_fd_pr__cap_mim_m3_1 W=37 L=37 $ other half of Cc
XRN cnz gn vss sky130_fd_pr__res_high_po W=1.41 L=18 $ about 4.5 kOhm, zero pulled up to take back the margin that XCX costs at gn

* gate coupling
XCG gn gp sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6 $ 2 pF, carries gn's signal to MPO's 2.5 pF above the floating pair's pole

* supply ripple cancel
* gp follows the supply, so XCP draws a ripple current out of the gate pair that the loop reads as input.
* XCX puts the same current back into gn from MPO's source, and both track as MIM capacitors.
XCX vddh gn sky130_fd_pr__cap_mim_m3_1 W=37 L=37 $ equal to XCP

.ends tfb_comp
