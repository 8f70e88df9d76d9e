* quiescent current of tfb_core alone
.include $ROOT/benches/core_fixture.inc

* gate held, output held at 1.0 V
Vgp gp 0 1.2
Vout out 0 1.0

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
