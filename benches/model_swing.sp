* output swing of tfb_buffer, input swept rail to rail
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
save v(out) v(sup)
op
let top = v(sup)

* 36 steps from vss to the supply
* The extremes lie at the two ends, and with the settings that signoff gives ngspice each point
* of the sweep steps gmin, so a finer sweep only costs time.
let sweep_step = top/36
dc Vin 0 $&top $&sweep_step
meas dc out_low_v min v(out)
meas dc out_high_v max v(out)
echo "out_low_v = $&out_low_v"
echo "out_high_v = $&out_high_v"
.endc
.end
