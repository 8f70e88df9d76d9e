* test modes of tfb_buffer in turn
.param tramp=1u pdlevel=0
.include $ROOT/benches/tester.inc
.include $ROOT/spice/tfb_amp.spice
.include $ROOT/spice/tfb_buffer.spice

* normal, power-down, normal, iqmon, vgmon
.param tpdon=20u tpdoff=40u tiqon=70u tswap=100u tedge=5n

* drive the mode pins with real edges
* The DUT takes these nets, and the static mode sources of tester.inc stay on their own.
Vpdedge pdedge 0 PWL(0 0 {tpdon} 0 {tpdon+tedge} {vdd} {tpdoff} {vdd} {tpdoff+tedge} 0)
Rpdedge pdedge mode_pd 1k
Viqedge iqedge 0 PWL(0 0 {tiqon} 0 {tiqon+tedge} {vdd} {tswap} {vdd} {tswap+tedge} 0)
Riqedge iqedge mode_iqmon 1k
Vvgedge vgedge 0 PWL(0 0 {tswap} 0 {tswap+tedge} {vdd})
Rvgedge vgedge mode_vgmon 1k

Vin insrc 0 1.0
Rin insrc in 1k
Xdut vdd vddo 0 in out iref mode_pd mode_iqmon mode_vgmon atest tbus_p tbus_n tfb_buffer
Rload out vlr 5k
Cload out vlr 20p

* Use Gear integration, because the trapezoidal rule leaves the vddo current ringing
* from step to step, 8 percent either way, once power-down ends.
.option method=gear

.control
* Both load returns run in one deck, so they and the IQ reference share one mismatch sample.
save i(Vmdd) i(Vmddo) i(Vatest) v(out) v(in) v(tbus_p) v(tbus_n) v(xdut.xamp.gp) v(xdut.xamp.gn)
let run = 0
while run < 2

  * return the load to vss in the second run
  if run = 1
    alter Vlr dc = 0
  end
  tran 10n 160u 0 20n

  * average the end of the normal phase
  meas tran inormal avg i(Vmddo) from=18u to=20u
  meas tran ibias avg i(Vmdd) from=18u to=20u
  meas tran vin avg v(in) from=18u to=20u
  let gates = v(xdut.xamp.gp)-v(xdut.xamp.gn)
  meas tran gates_normal avg gates from=18u to=20u
  if run = 0
    set iqref = "$&inormal"
    let iq_ua = inormal*1e6
    let idd_ua = (inormal+ibias)*1e6
    echo "iq_ua = $&iq_ua"
    echo "idd_ua = $&idd_ua"
  end

  * find the last exit from either band after power-down
  * The vddo band is taken about the normal phase of the same run, since the vss return adds its load current.
  let outside = (abs(v(out)-v(in)) gt 5m) or (abs(i(Vmddo)-inormal) gt 0.05*abs(inormal))
  meas tran tlast when outside=0.5 cross=last from=40u to=70u
  let recover_us = (tlast-40u)*1e6
  if recover_us < 0
    let recover_us = 0
  end
  meas tran vpeak max v(out) from=40u to=70u
  let overshoot_mv = (vpeak-vin)*1e3
  if overshoot_mv < 0
    let overshoot_mv = 0
  end

  * compare the atest current with IQ/20 of the first run
  let iatest = -i(Vatest)
  meas tran imon avg iatest from=95u to=100u
  let atest_ua = imon*1e6
  let atest_pct = imon/($iqref/20)*100
  let band = abs(iatest-imon) gt 0.02*imon
  meas tran tmon when band=0.5 cross=last from=70u to=100u
  let atest_settle_us = (tmon-70u)*1e6
  if atest_settle_us < 0
    let atest_settle_us = 0
  end

  * compare the bus with the gates in normal mode
  let bus = v(tbus_p)-v(tbus_n)
  meas tran bus_end avg bus from=155u to=160u
  let readback_mv = abs(bus_end-gates_normal)*1e3

  if run = 0
    echo "atest_ua = $&atest_ua"
    echo "atest_pct = $&atest_pct"
    echo "atest_settle_us = $&atest_settle_us"
    echo "recover_us = $&recover_us"
    echo "overshoot_mv = $&overshoot_mv"
    echo "readback_mv = $&readback_mv"
  else
    echo "atest_vss_ua = $&atest_ua"
    echo "atest_vss_pct = $&atest_pct"
    echo "atest_vss_settle_us = $&atest_settle_us"
    echo "recover_vss_us = $&recover_us"
    echo "overshoot_vss_mv = $&overshoot_mv"
    echo "readback_vss_mv = $&readback_mv"
  end
  let run = run + 1
end
.endc
.end
