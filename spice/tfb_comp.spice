* tfb_comp Miller compensation

.subckt tfb_comp vss gp gn out

* gp branch
XCP out cpz sky130_fd_pr__cap_mim_m3_1 W=32 L=32 $ 2.05 pF, half of Cc, 58 deg or more at every corner
XRP cpz gp vss sky130_fd_pr__res_high_po W=1.41 L=18 $ about 4.5 kOhm, left-half-plane zero near the unity-gain frequency

* gn branch
XCN out cnz sky130_fd_pr__cap_mim_m3_1 W=32 L=32 $ other half of Cc
XRN cnz gn vss sky130_fd_pr__res_high_po W=1.41 L=18 $ same zero on the NMOS side

.ends tfb_comp
