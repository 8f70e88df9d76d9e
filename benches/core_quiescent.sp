* quiescent current of tfb_core alone
Vdd vdd 0 {vdd}
Vmddo vddo 0 {vdd}

* bench stack and floating currents
Ipstack pstack 0 5u
Instack vdd nstack 5u
Vgp gp 0 1.2
Ign gn 0 10u

* output held at 1.0 V, replica to the tester level
Vout out 0 1.0
Vrep iqrep 0 1.0
Xdut vdd vddo 0 gp gn out pstack nstack iqrep tfb_core

.control
save i(Vout) i(Vmddo) v(gn)

* find the gate voltage that gives zero output current
dc Vgp 0.6 2.0 1m
meas dc gp_zero when i(Vout)=0
meas dc iq find i(Vmddo) when i(Vout)=0
let iq_ua = -iq*1e6
echo "iq_ua = $&iq_ua"
echo "gp_zero_v = $&gp_zero"
.endc
.end
