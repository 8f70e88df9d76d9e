* small-signal readings of tfb_buffer for the model: the in pin's capacitance and IQ's slow mode
* A 1 V AC source drives in through 1 kOhm. v(in) against the source gives the pin's
* admittance, and the vddo current against v(out) gives how IQ follows the output, which
* the floating pair's slow mode sets below the loop's crossover.
.param tramp=1u pdlevel=0
.include $ROOT/benches/tester.inc
.include $ROOT/spice/tfb_amp.spice
.include $ROOT/spice/tfb_buffer.spice

Vin insrc 0 DC 1.0 AC 1
Rin insrc in 1k
Xdut vdd vddo 0 in out iref pd iqmon vgmon atest tbus_p tbus_n chclk tfb_buffer
Rload out vlr 5k
Cload out vlr 20p

.control
save v(in) v(out) i(vmddo)
op

* IQ at rest, with out at the load's return
let iq_ua = i(vmddo)*1e6
echo "iq_ua = $&iq_ua"
ac dec 20 1k 100meg

* frequency, then the real and imaginary parts of each vector
set wr_singlescale
set wr_vecnames
wrdata model_ac.dat v(in) v(out) i(vmddo)
.endc
.end
