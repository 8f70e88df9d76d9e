* supply rejection of tfb_buffer
.param tramp=1u pdlevel=0
.include $ROOT/benches/tester.inc
.include $ROOT/spice/tfb_amp.spice
.include $ROOT/spice/tfb_buffer.spice

Vin insrc 0 1.0
Rin insrc in 1k
Xdut vdd vddo 0 in out iref pd iqmon vgmon atest tbus_p tbus_n chclk tfb_buffer
Rload out vlr 5k
Cload out vlr 20p

.control
save v(vdd) v(vddo) v(out)

* put 1 V of AC on Vsup, which feeds vdd and vddo through their ammeters
* iref stays on its own quiet rail, as on the tester.
alter Vsup acmag=1
op
ac dec 20 100 10meg

* check the drive on both supply pins
meas ac vdd_ac_v find vm(vdd) at=1k
meas ac vddo_ac_v find vm(vddo) at=1k

* take the rejection against the drive on vdd
let rejection_db = db(v(vdd)/v(out))
meas ac psrr_1khz_db find rejection_db at=1k
meas ac psrr_100khz_db find rejection_db at=100k
meas ac psrr_1mhz_db find rejection_db at=1meg
.endc
.end
