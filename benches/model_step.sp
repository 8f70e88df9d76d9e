* 50 mV steps of tfb_buffer, up from 1.0 V and back down
* The first step comes 3 us after the supplies are up, because at 2 us the output had settled
* only about 0.3 us before at ss_cold. The step back comes 1.5 us later, about fifteen times the
* time constant of the floating pair's slow mode.
.param tramp=1u pdlevel=0 tstep=4u tback=5.5u tedge=1n
.include $ROOT/benches/tester.inc
.include $ROOT/spice/tfb_amp.spice
.include $ROOT/spice/tfb_buffer.spice

Vin insrc 0 PWL(0 1.0 {tstep} 1.0 {tstep+tedge} 1.05 {tback} 1.05 {tback+tedge} 1.0)
Rin insrc in 1k
Xdut vdd vddo 0 in out iref pd iqmon vgmon atest tbus_p tbus_n chclk tfb_buffer
Rload out vlr 5k
Cload out vlr 20p

* KLU in place of the default solver
.options klu

.control
save v(insrc) v(in) v(out)
tran 0.1n 7u 0 0.2n

* input offset before the step
let error = v(out)-v(in)
meas tran offset avg error from=3.5u to=4u
let offset_mv = offset*1e3
echo "offset_mv = $&offset_mv"

* write the record on an even 0.2 ns grid
* The edge is taken from the source, because before the supply is up the input chopper's
* well junctions pull the in pin below the source's level.
set wr_singlescale
set wr_vecnames
linearize v(insrc) v(out)
wrdata step.dat v(insrc) v(out)
.endc
.end
