* offset of tfb_buffer, chopped and in each held state
.param tramp=1u pdlevel=0
.include $ROOT/benches/tester.inc
.include $ROOT/spice/tfb_amp.spice
.include $ROOT/spice/tfb_buffer.spice

* chclk runs from 2 us, 8 whole chop periods are read at 1.0 V, then it stops and the
* held states A and B are read
.param tclk=2u tfrom=4u tstop=12.5u tpdon=13u tpdoff=13.5u tedgeb=17.25u tend=19.75u

* chopper clock
* The train stops low after 21 periods. The step source in series gives exactly one more
* rising edge, which sets state B.
Vclktrain clkmid 0 PULSE(0 {vdd} {tclk} 2n 2n 248n 500n 21)
Vclkstep clksrc clkmid PWL(0 0 {tedgeb} 0 {tedgeb+2n} {vdd})
Rclk clksrc offset_chclk 1k

* power-down pulse resets the divider to state A
Vpdpulse pdpulse 0 PWL(0 0 {tpdon} 0 {tpdon+5n} {vdd} {tpdoff} {vdd} {tpdoff+5n} 0)
Rpdpulse pdpulse offset_pd 1k

Vin insrc 0 1.0
Rin insrc in 1k
Xdut vdd vddo 0 in out iref offset_pd iqmon vgmon atest tbus_p tbus_n offset_chclk tfb_buffer
Rload out vlr 5k
Cload out vlr 20p

* mid-supply for the divider's state
.csparam vhalf={vdd/2}

.control
save v(out) v(in) v(xdut.xamp.xchop.q)
save v(xdut.xamp.ia) v(xdut.xamp.ib) v(xdut.xamp.ma) v(xdut.xamp.mb) v(xdut.xamp.mab) v(xdut.xamp.mbb)
save @m.xdut.xamp.xinput.xmcg.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xdut.xamp.xinput.xmcd.msky130_fd_pr__nfet_01v8_lvt[id]
tran 1n 19.75u 0 10n
let error = v(out) - v(in)

* chopped mean and ripple over 8 whole chop periods
meas tran mean avg error from=4u to=12u
meas tran out_max max v(out) from=4u to=12u
meas tran out_min min v(out) from=4u to=12u
let chop_offset_uv = mean*1e6
let ripple_mv = (out_max - out_min)*1e3

* settled level before each rising chclk edge, even and odd edges apart
let edge = 4
let level_even = 0
let level_odd = 0
while edge < 20
  let t_from = 2u + edge*500n - 60n
  let t_to = t_from + 50n
  meas tran level avg v(out) from=$&t_from to=$&t_to
  if edge % 2 = 0
    let level_even = level_even + level/8
  else
    let level_odd = level_odd + level/8
  end
  let edge = edge + 1
end

* excursion at a phase change, beyond both settled levels
let level_high = level_even
let level_low = level_odd
if level_odd gt level_even
  let level_high = level_odd
  let level_low = level_even
end
let dip_mv = (out_max - level_high)*1e3
if (level_low - out_min)*1e3 gt dip_mv
  let dip_mv = (level_low - out_min)*1e3
end
let chop_swing_mv = (level_high - level_low)*1e3

* phases at the switches, one change each way
meas tran ia_fall when v(xdut.xamp.ia)=vhalf fall=1 td=6u
let t_from = ia_fall - 20n
meas tran ib_rise when v(xdut.xamp.ib)=vhalf rise=1 td=$&t_from
meas tran mb_rise when v(xdut.xamp.mb)=vhalf rise=1 td=$&t_from
meas tran ma_fall when v(xdut.xamp.ma)=vhalf fall=1 td=$&t_from
meas tran mbb_fall when v(xdut.xamp.mbb)=vhalf fall=1 td=$&t_from
meas tran mab_rise when v(xdut.xamp.mab)=vhalf rise=1 td=$&t_from
let t_from = ib_rise + 20n
meas tran ib_fall when v(xdut.xamp.ib)=vhalf fall=1 td=$&t_from
let t_from = ib_fall - 20n
meas tran ia_rise when v(xdut.xamp.ia)=vhalf rise=1 td=$&t_from
meas tran ma_rise when v(xdut.xamp.ma)=vhalf rise=1 td=$&t_from
meas tran mb_fall when v(xdut.xamp.mb)=vhalf fall=1 td=$&t_from
meas tran mab_fall when v(xdut.xamp.mab)=vhalf fall=1 td=$&t_from
meas tran mbb_rise when v(xdut.xamp.mbb)=vhalf rise=1 td=$&t_from
let gap_ab_ns = (ib_rise - ia_fall)*1e9
let gap_ba_ns = (ia_rise - ib_fall)*1e9
let overlap_ab_ns = (ma_fall - mb_rise)*1e9
let overlap_ba_ns = (mb_fall - ma_rise)*1e9
let overlap_bar_ab_ns = (mab_rise - mbb_fall)*1e9
let overlap_bar_ba_ns = (mbb_rise - mab_fall)*1e9
let gap_min_ns = min(gap_ab_ns, gap_ba_ns)
let gap_max_ns = max(gap_ab_ns, gap_ba_ns)
let overlap_min_ns = min(min(overlap_ab_ns, overlap_ba_ns), min(overlap_bar_ab_ns, overlap_bar_ba_ns))
let overlap_max_ns = max(max(overlap_ab_ns, overlap_ba_ns), max(overlap_bar_ab_ns, overlap_bar_ba_ns))

* overlap window inside the gap
let inside_ab_ns = min(mb_rise, mbb_fall) - ia_fall
let inside_ba_ns = min(ma_rise, mab_fall) - ib_fall
let after_ab_ns = ib_rise - max(ma_fall, mab_rise)
let after_ba_ns = ia_rise - max(mb_fall, mbb_rise)
let window_margin_ns = min(min(inside_ab_ns, inside_ba_ns), min(after_ab_ns, after_ba_ns))*1e9

* held states
meas tran offset_a avg error from=16u to=17u
meas tran offset_b avg error from=18.75u to=19.75u
meas tran q_a avg v(xdut.xamp.xchop.q) from=16u to=17u
meas tran q_b avg v(xdut.xamp.xchop.q) from=18.75u to=19.75u
let offset_a_mv = offset_a*1e3
let offset_b_mv = offset_b*1e3
let state_a = q_a gt vhalf
let state_b = q_b gt vhalf

* feed sinks through the gn and dm cascodes
* Chopping averages the two sinks' mismatch, so the difference left is their systematic part.
meas tran sink_gn avg @m.xdut.xamp.xinput.xmcg.msky130_fd_pr__nfet_01v8_lvt[id] from=4u to=12u
meas tran sink_dm avg @m.xdut.xamp.xinput.xmcd.msky130_fd_pr__nfet_01v8_lvt[id] from=4u to=12u
let sink_gn_ua = sink_gn*1e6
let sink_dm_ua = sink_dm*1e6
let sink_diff_na = (sink_gn - sink_dm)*1e9

* keep out and in for the datasheet
set wr_singlescale
set wr_vecnames
wrdata offset.dat v(out) v(in) v(xdut.xamp.xchop.q)

echo "chop_offset_uv = $&chop_offset_uv"
echo "ripple_mv = $&ripple_mv"
echo "dip_mv = $&dip_mv"
echo "chop_swing_mv = $&chop_swing_mv"
echo "offset_a_mv = $&offset_a_mv"
echo "offset_b_mv = $&offset_b_mv"
echo "state_a = $&state_a"
echo "state_b = $&state_b"
echo "sink_gn_ua = $&sink_gn_ua"
echo "sink_dm_ua = $&sink_dm_ua"
echo "sink_diff_na = $&sink_diff_na"
echo "gap_min_ns = $&gap_min_ns"
echo "gap_max_ns = $&gap_max_ns"
echo "overlap_min_ns = $&overlap_min_ns"
echo "overlap_max_ns = $&overlap_max_ns"
echo "window_margin_ns = $&window_margin_ns"
.endc
.end
