* test-mode figures of both passes
* Included in the control block of a test-mode deck after its 320 us transient. Each pass
* is 160 us long, the first with the load returned to 1.0 V and the second to vss, and
* the deck must define vhalf as half the supply.
let run = 0
while run < 2
  let start = run*160u

  * check that every mode change reached its pin
  let at_pdon = start+20u
  let at_pdoff = start+40u
  let at_iqon = start+70u
  let at_swap = start+100u
  meas tran pd_rise when v(mode_pd)=$&vhalf rise=1 from=$&start
  meas tran pd_fall when v(mode_pd)=$&vhalf fall=1 from=$&at_pdon
  meas tran iqmon_rise when v(mode_iqmon)=$&vhalf rise=1 from=$&start
  meas tran iqmon_fall when v(mode_iqmon)=$&vhalf fall=1 from=$&at_iqon
  meas tran vgmon_rise when v(mode_vgmon)=$&vhalf rise=1 from=$&start
  let delays = vector(5)
  let delays[0] = pd_rise-at_pdon
  let delays[1] = pd_fall-at_pdoff
  let delays[2] = iqmon_rise-at_iqon
  let delays[3] = iqmon_fall-at_swap
  let delays[4] = vgmon_rise-at_swap
  let latch_ns = vecmax(delays)*1e9

  * average the end of the normal phase
  let window_from = start+18u
  let window_to = start+20u
  meas tran inormal avg i(Vmddo) from=$&window_from to=$&window_to
  meas tran ibias avg i(Vmdd) from=$&window_from to=$&window_to
  meas tran vin avg v(in) from=$&window_from to=$&window_to
  let gates = v(xdut.xamp.gp)-v(xdut.xamp.gn)
  meas tran gates_normal avg gates from=$&window_from to=$&window_to
  if run = 0
    set iqref = "$&inormal"
    let iq_ua = inormal*1e6
    let idd_ua = (inormal+ibias)*1e6
    echo "iq_ua = $&iq_ua"
    echo "idd_ua = $&idd_ua"
  end

  * find the last exit from either band after power-down
  * The vddo band is taken about the normal phase of the same pass, since the vss return adds its load current.
  * Take the last time step outside a band, so a run that never comes back reads the whole window
  * and one that never leaves reads zero, where a crossing search would void the run.
  let outside = (abs(v(out)-v(in)) gt 5m) or (abs(i(Vmddo)-inormal) gt 0.05*abs(inormal))
  let window = (time gt at_pdoff) and (time le at_iqon)
  let tlast = vecmax(outside*window*time)
  let recover_us = (tlast-at_pdoff)*1e6
  if recover_us < 0
    let recover_us = 0
  end
  meas tran vpeak max v(out) from=$&at_pdoff to=$&at_iqon
  let overshoot_mv = (vpeak-vin)*1e3
  if overshoot_mv < 0
    let overshoot_mv = 0
  end

  * compare the atest current with IQ/20 of the first pass
  let iatest = -i(Vatest)
  let window_from = start+95u
  meas tran imon avg iatest from=$&window_from to=$&at_swap
  let atest_ua = imon*1e6
  let atest_pct = imon/($iqref/20)*100
  let band = abs(iatest-imon) gt 0.02*imon
  meas tran tmon when band=0.5 cross=last from=$&at_iqon to=$&at_swap
  let atest_settle_us = (tmon-at_iqon)*1e6
  if atest_settle_us < 0
    let atest_settle_us = 0
  end

  * compare the bus with the gates in normal mode
  let bus = v(tbus_p)-v(tbus_n)
  let window_from = start+155u
  let window_to = start+160u
  meas tran bus_end avg bus from=$&window_from to=$&window_to
  let readback_mv = abs(bus_end-gates_normal)*1e3

  if run = 0
    echo "latch_ns = $&latch_ns"
    echo "atest_ua = $&atest_ua"
    echo "atest_pct = $&atest_pct"
    echo "atest_settle_us = $&atest_settle_us"
    echo "recover_us = $&recover_us"
    echo "overshoot_mv = $&overshoot_mv"
    echo "readback_mv = $&readback_mv"
  else
    echo "latch_vss_ns = $&latch_ns"
    echo "atest_vss_ua = $&atest_ua"
    echo "atest_vss_pct = $&atest_pct"
    echo "atest_vss_settle_us = $&atest_settle_us"
    echo "recover_vss_us = $&recover_us"
    echo "overshoot_vss_mv = $&overshoot_mv"
    echo "readback_vss_mv = $&readback_mv"
  end
  let run = run + 1
end
