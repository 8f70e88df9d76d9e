* chopper clock tfb_chopclk with its switch gates as loads

* feed the supply through an ammeter
Vsup sup 0 PWL(0 0 1u {vdd})
Vmdd sup vdd 0

* hold power-down until 3 us and again from 14.4 us
Vpdi pdisrc 0 PWL(0 0 1u {vdd} 3u {vdd} 3.002u 0 14.4u 0 14.402u {vdd})
Rpdi pdisrc pdi 1k

* run chclk at 2 MHz, 12 periods at 50 %, 9 at 30/70, then 12 at 50 % in power-down
Vck1 ck1 0 PULSE(0 {vdd} 4u 2n 2n 248n 500n 12)
Vck2 ck2 ck1 PULSE(0 {vdd} 10u 2n 2n 148n 500n 9)
Vck3 cksrc ck2 PULSE(0 {vdd} 14.5u 2n 2n 248n 500n 12)
Rck cksrc chclk 1k

Xchop vdd 0 chclk pdi ia iab ib ibb ma mab mb mbb tfb_chopclk

* load the outputs with the chopper switch gates
* The values are about the gate capacitance of tfb_input's switches in their on state, with
* 5 fF of wire: two CHI nfets of 12/0.15 um on ia, two CHI pfets of 12/0.35 um on iab, two CHN
* nfets of 2/0.15 um on ma, and two CHO pfets of 4/0.35 um with two CHT pfets of 1/0.15 um on mab.
Cia ia 0 45f
Ciab iab 0 90f
Cib ib 0 45f
Cibb ibb 0 90f
Cma ma 0 10f
Cmb mb 0 10f
Cmab mab 0 25f
Cmbb mbb 0 25f

.csparam vhalf={vdd/2}
.csparam vlow={0.1*vdd}
.csparam vhigh={0.9*vdd}

* KLU in place of the default solver
.options klu

.control
save v(ia) v(iab) v(ib) v(ibb) v(ma) v(mab) v(mb) v(mbb) v(xchop.q) i(Vmdd)
tran 20p 20.2u 0 300p

* read the divider after reset and after one rising edge
meas tran q_reset find v(xchop.q) at=3.9u
meas tran q_edge find v(xchop.q) at=4.2u
let state_reset = q_reset gt vhalf
let state_edge = q_edge gt vhalf
echo "state_reset = $&state_reset"
echo "state_edge = $&state_edge"

* time every state change
* Changes 0 to 20 follow the rising edges of chclk from 4 us, and change 21 is the reset
* at 14.4 us, which leaves state B with every CHO, CHN and CHT switch opening at once.
echo "timing 22 state changes"
let gap_min = 1
let gap_max = 0
let tg_gap_min = 1
let overlap_min = 1
let overlap_max = -1
let overlap_bar_min = 1
let overlap_bar_max = -1
let margin_start = 1
let margin_end = 1
let skew_max = 0
let edge_max = 0
let stray = 0
let state_a = 0
let chi_a = 0
let change = 0
while change lt 22
  if change lt 21
    let from = 4u+change*500n
  else
    let from = 14.4u
  end
  let to = from+40n

  * name the edges of this change
  let into_b = (change-2*floor(change/2) eq 0) and (change lt 21)
  if into_b
    set off = ia
    set offbar = iab
    set on = ib
    set onbar = ibb
    set making = mb
    set breaking = ma
    set makingbar = mbb
    set breakingbar = mab
  else
    set off = ib
    set offbar = ibb
    set on = ia
    set onbar = iab
    set making = ma
    set breaking = mb
    set makingbar = mab
    set breakingbar = mbb
  end

  * time the CHI edges
  meas tran t_off when v($off)=$&vhalf fall=1 from=$&from to=$&to
  meas tran t_offbar when v($offbar)=$&vhalf rise=1 from=$&from to=$&to
  meas tran t_on when v($on)=$&vhalf rise=1 from=$&from to=$&to
  meas tran t_onbar when v($onbar)=$&vhalf fall=1 from=$&from to=$&to
  let times = vector(4)
  let times[0] = t_off
  let times[1] = t_offbar
  let times[2] = t_on
  let times[3] = t_onbar
  if (vecmin(times) lt from) or (vecmax(times) gt to)
    let stray = stray+1
  end
  let gap = t_on-t_off
  let tg_gap = min(t_on, t_onbar)-max(t_off, t_offbar)
  let skew = max(abs(t_offbar-t_off), abs(t_onbar-t_on))
  let gap_min = min(gap_min, gap)
  let gap_max = max(gap_max, gap)
  let tg_gap_min = min(tg_gap_min, tg_gap)
  let skew_max = max(skew_max, skew)

  * time the CHI edges from 10 to 90 %
  meas tran t_a when v($off)=$&vhigh fall=1 from=$&from to=$&to
  meas tran t_b when v($off)=$&vlow fall=1 from=$&from to=$&to
  let edge_max = max(edge_max, t_b-t_a)
  meas tran t_a when v($onbar)=$&vhigh fall=1 from=$&from to=$&to
  meas tran t_b when v($onbar)=$&vlow fall=1 from=$&from to=$&to
  let edge_max = max(edge_max, t_b-t_a)
  meas tran t_a when v($on)=$&vlow rise=1 from=$&from to=$&to
  meas tran t_b when v($on)=$&vhigh rise=1 from=$&from to=$&to
  let edge_max = max(edge_max, t_b-t_a)
  meas tran t_a when v($offbar)=$&vlow rise=1 from=$&from to=$&to
  meas tran t_b when v($offbar)=$&vhigh rise=1 from=$&from to=$&to
  let edge_max = max(edge_max, t_b-t_a)

  if change lt 21
    * time the CHO, CHN and CHT edges
    meas tran t_make when v($making)=$&vhalf rise=1 from=$&from to=$&to
    meas tran t_break when v($breaking)=$&vhalf fall=1 from=$&from to=$&to
    meas tran t_makebar when v($makingbar)=$&vhalf fall=1 from=$&from to=$&to
    meas tran t_breakbar when v($breakingbar)=$&vhalf rise=1 from=$&from to=$&to
    let times[0] = t_make
    let times[1] = t_break
    let times[2] = t_makebar
    let times[3] = t_breakbar
    if (vecmin(times) lt from) or (vecmax(times) gt to)
      let stray = stray+1
    end
    let overlap_min = min(overlap_min, t_break-t_make)
    let overlap_max = max(overlap_max, t_break-t_make)
    let overlap_bar_min = min(overlap_bar_min, t_breakbar-t_makebar)
    let overlap_bar_max = max(overlap_bar_max, t_breakbar-t_makebar)
    let margin_start = min(margin_start, min(t_make, t_makebar)-t_off)
    let margin_end = min(margin_end, t_on-max(t_break, t_breakbar))

    * time the CHO, CHN and CHT edges from 10 to 90 %
    meas tran t_a when v($making)=$&vlow rise=1 from=$&from to=$&to
    meas tran t_b when v($making)=$&vhigh rise=1 from=$&from to=$&to
    let edge_max = max(edge_max, t_b-t_a)
    meas tran t_a when v($breaking)=$&vhigh fall=1 from=$&from to=$&to
    meas tran t_b when v($breaking)=$&vlow fall=1 from=$&from to=$&to
    let edge_max = max(edge_max, t_b-t_a)
    meas tran t_a when v($makingbar)=$&vhigh fall=1 from=$&from to=$&to
    meas tran t_b when v($makingbar)=$&vlow fall=1 from=$&from to=$&to
    let edge_max = max(edge_max, t_b-t_a)
    meas tran t_a when v($breakingbar)=$&vlow rise=1 from=$&from to=$&to
    meas tran t_b when v($breakingbar)=$&vhigh rise=1 from=$&from to=$&to
    let edge_max = max(edge_max, t_b-t_a)

    * add up state A over the 30/70 periods, from change 12 to change 20
    * State A runs from each odd change to the next even one, timed at the middle of each
    * overlap for CHO, CHN and CHT and at the middle of each gap for CHI.
    if change gt 12
      let middle = (t_make+t_break)/2
      let chi_middle = (t_off+t_on)/2
      if into_b
        let state_a = state_a+middle
        let chi_a = chi_a+chi_middle
      else
        let state_a = state_a-middle
        let chi_a = chi_a-chi_middle
      end
    end
    if change eq 12
      let first_middle = (t_make+t_break)/2
      let chi_first_middle = (t_off+t_on)/2
    end
    if change eq 20
      let last_middle = (t_make+t_break)/2
      let chi_last_middle = (t_off+t_on)/2
    end
  end
  let change = change+1
end

* print the timing only if every edge was found
* A crossing outside its window means the edge was missing and the measure kept an old value.
if stray gt 0
  echo "missing edges at $&stray state changes, timing not printed"
else
  let gap_min_ns = gap_min*1e9
  let gap_max_ns = gap_max*1e9
  let tg_gap_min_ns = tg_gap_min*1e9
  let overlap_min_ns = overlap_min*1e9
  let overlap_max_ns = overlap_max*1e9
  let overlap_bar_min_ns = overlap_bar_min*1e9
  let overlap_bar_max_ns = overlap_bar_max*1e9
  let margin_start_ns = margin_start*1e9
  let margin_end_ns = margin_end*1e9
  let skew_ns = skew_max*1e9
  let edge_ns = edge_max*1e9
  let duty_pct = 100*state_a/(last_middle-first_middle)
  let duty_chi_pct = 100*chi_a/(chi_last_middle-chi_first_middle)
  echo "gap_min_ns = $&gap_min_ns"
  echo "gap_max_ns = $&gap_max_ns"
  echo "tg_gap_min_ns = $&tg_gap_min_ns"
  echo "overlap_min_ns = $&overlap_min_ns"
  echo "overlap_max_ns = $&overlap_max_ns"
  echo "overlap_bar_min_ns = $&overlap_bar_min_ns"
  echo "overlap_bar_max_ns = $&overlap_bar_max_ns"
  echo "margin_start_ns = $&margin_start_ns"
  echo "margin_end_ns = $&margin_end_ns"
  echo "skew_ns = $&skew_ns"
  echo "edge_ns = $&edge_ns"
  echo "duty_pct = $&duty_pct"
  echo "duty_chi_pct = $&duty_chi_pct"
end

* average the supply current over whole periods
meas tran i_run avg i(Vmdd) from=4.9u to=8.9u
meas tran i_stopped avg i(Vmdd) from=3.5u to=3.95u
meas tran i_pd avg i(Vmdd) from=16u to=20u
let chopclk_ua = i_run*1e6
let stopped_na = i_stopped*1e9
let pd_na = i_pd*1e9
echo "chopclk_ua = $&chopclk_ua"
echo "stopped_na = $&stopped_na"
echo "pd_na = $&pd_na"

* count outputs away from their power-down levels
let wrong = 0
foreach node ia ibb mab mbb
  meas tran level find v($node) at=19.9u
  let wrong = wrong+(level lt vhigh)
end
foreach node iab ib ma mb
  meas tran level find v($node) at=19.9u
  let wrong = wrong+(level gt vlow)
end
echo "pd_wrong_levels = $&wrong"
.endc
.end
