* tfb_ctrl mode control

.subckt tfb_ctrl vdd vddo vss pd iqmon vgmon pdi pdbi hdrg vddh gp gn ren renb iqrep atest tbus_p tbus_n vgmon_buf vgmon_bar tbus_drive_p tbus_drive_n

* power-down buffer
XPDN1 pdbi pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static logic
XPDP1 pdbi pd vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, leaks 15 nA at L=0.15 in ff at 125 C
XPDN2 pdi pdbi vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static logic
XPDP2 pdi pdbi vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for leakage

* header gate
* The header gate is pdi itself, and the gp pull is released by one more inversion of pdi,
* so leaving power-down the header turns on before the pull lets go of gp.
XHDN hdrg pdbi vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, so vddh rises over about 1 us and gp follows it through the pull
XHDP hdrg pdbi vddo vddo sky130_fd_pr__pfet_01v8 W=4 L=0.35 nf=2 ad=0.58 as=0.87 pd=5.16 ps=7.74 $ L=0.35 for leakage, gate to vddo in power-down
XPLN pullg hdrg vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static logic
XPLP pullg hdrg vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for leakage

* output gate pulls
* The gp pull returns to vddh, so gp collapses with MPO's source behind the header.
XPULLP gp pullg vddh vddo sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pA when off, 7 kOhm on in ss, about 2 fF on gp
XPULLN gn pdi vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pA when off, 2 kOhm on in ss, about 1 fF on gn

* current monitor enable
XIQN1 renb iqmon vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static logic
XIQP1 renb iqmon vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for leakage
XIQN2 ren renb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static logic
XIQP2 ren renb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for leakage

* current monitor switch
* The pfet carries the current near 1.0 V in ss at -40 C, where the nfet is nearly off.
XIQSN iqrep ren atest vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ helps at tt and ff only
XIQSP iqrep renb atest vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1.8 kOhm at 1.0 V worst case, 9 mV drop at 5 uA

* gate monitor enable
XVGN1 vgmon_bar vgmon vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static logic
XVGP1 vgmon_bar vgmon vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for leakage
XVGN2 vgmon_buf vgmon_bar vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static logic
XVGP2 vgmon_buf vgmon_bar vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for leakage

* gate monitor switches
* The switches sit inside the loops of tfb_busbuf, which sense the bus beyond them, so their
* resistance leaves no error. The pfets use L=1 because in power-down the buffer output can
* sit near vdd with zero gate drive, and a short low-threshold pfet would leak about 1 uA
* into the bus at ff, 125 C.
XVGSNP tbus_drive_p vgmon_buf tbus_p vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries the low end, 5 kOhm at 0.6 V worst case
XVGSPP tbus_drive_p vgmon_bar tbus_p vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ carries the high end, 21 kOhm at 0.97 V in ss at -40 C, under 0.1 uA off in ff at 125 C
XVGSNN tbus_drive_n vgmon_buf tbus_n vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the gp path
XVGSPN tbus_drive_n vgmon_bar tbus_n vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as the gp path

.ends tfb_ctrl
