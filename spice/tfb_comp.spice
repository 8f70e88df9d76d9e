* tfb_comp Miller compensation

.subckt tfb_comp vss gp gn out vddh

* gp branch
XCP out cpz sky130_fd_pr__cap_mim_m3_1 W=37 L=37 $ 2.75 pF, gp share of Cc, equal to XCX
XRP cpz gp vss sky130_fd_pr__res_high_po W=1.41 L=14.4 $ about 3.6 kOhm, keeps the loop gain above the zero under 0 dB when cold with the passives high

* gn branch
XCN out cnz sky130_fd_pr__cap_mim_m3_1 W=40 L=40 $ 3.2 pF, lowers the crossover below the second stage's poles at ss_cold_low
XRN cnz gn vss sky130_fd_pr__res_high_po W=1.41 L=18 $ about 4.5 kOhm, zero pulled up to take back the margin that XCX costs at gn

* gate coupling
XCG gn gp sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6 $ 2 pF, carries gn's signal to MPO's 2.5 pF above the floating pair's pole

* supply ripple cancel
* gp follows the supply, so XCP draws a ripple current out of the gate pair that the loop reads as input.
* XCX puts the same current back into gn from MPO's source, and both track as MIM capacitors.
XCX vddh gn sky130_fd_pr__cap_mim_m3_1 W=37 L=37 $ equal to XCP

.ends tfb_comp
