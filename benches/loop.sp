* loop gain of tfb_amp, loop broken at inn
.param tramp=1u pdlevel=0 cload=20p state=0 ifloat=0
.include $ROOT/benches/tester.inc
.include $ROOT/spice/tfb_amp.spice

Vin insrc 0 1.0
Rin insrc inp 1k
Xdut vdd vddo 0 inp inn out iref pd iqmon vgmon atest tbus_p tbus_n chclk tfb_amp
Rload out vlr 5k
Cload out vlr {cload}

* current across the floating pair, zero for the loop rows
* The model bench sets it to move IQ and reads the loop at each IQ.
Ifloat xdut.gp xdut.gn DC {ifloat}

* break the loop for AC only
Lbreak out innfb 1T
Rinn innfb inn 1k
Cbreak inn acsrc 1T
Vac acsrc 0 DC 0 AC 1

* hold the divider in state A, or in B with state=1
* The operating point of its latches is otherwise arbitrary, and ngspice drops a nodeset once
* it falls back to gmin stepping, so the state node is pulled through 1 kOhm instead.
Vstate statelevel 0 {state*vdd}
Rstate xdut.xchop.q statelevel 1k
.csparam vhalf={vdd/2}

.control
save v(out) v(inn) v(xdut.xchop.q) i(vmddo)
op
let iq_ua = i(vmddo)*1e6
echo "iq_ua = $&iq_ua"
let divider_state = v(xdut.xchop.q) gt vhalf
echo "divider_state = $&divider_state"
ac dec 40 1 1G

* return ratio and its phase
let loopgain = -v(out)/v(inn)
let gain_db = db(loopgain)
let phase_deg = 180/pi*cph(loopgain)
meas ac dc_gain_db find gain_db at=1
meas ac ugf_hz when gain_db=0
meas ac phase_ugf find phase_deg when gain_db=0
let pm_deg = 180 + phase_ugf
let ugf_mhz = ugf_hz/1e6
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "dc_gain_db = $&dc_gain_db"

* keep the loop gain for the datasheet and the model bench's fit
set wr_singlescale
set wr_vecnames
wrdata loop.dat gain_db phase_deg
.endc
.end
