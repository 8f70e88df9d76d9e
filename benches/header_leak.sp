* off-state leakage of pfet_01v8 against L, for the header MPH

* one 20 um finger, as in MPH, with gate, source and body at vdd and drain at vss
Vdd vdd 0 {vdd}
Vm150 d150 0 0
XM150 d150 vdd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
Vm180 d180 0 0
XM180 d180 vdd vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
Vm190 d190 0 0
XM190 d190 vdd vdd vdd sky130_fd_pr__pfet_01v8 L=0.19 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
Vm200 d200 0 0
XM200 d200 vdd vdd vdd sky130_fd_pr__pfet_01v8 L=0.2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
Vm210 d210 0 0
XM210 d210 vdd vdd vdd sky130_fd_pr__pfet_01v8 L=0.21 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
Vm250 d250 0 0
XM250 d250 vdd vdd vdd sky130_fd_pr__pfet_01v8 L=0.25 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
Vm350 d350 0 0
XM350 d350 vdd vdd vdd sky130_fd_pr__pfet_01v8 L=0.35 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

.control
op

* leakage per um of width
let leak_l150_na_um = abs(i(Vm150))/20*1e9
let leak_l180_na_um = abs(i(Vm180))/20*1e9
let leak_l190_na_um = abs(i(Vm190))/20*1e9
let leak_l200_na_um = abs(i(Vm200))/20*1e9
let leak_l210_na_um = abs(i(Vm210))/20*1e9
let leak_l250_na_um = abs(i(Vm250))/20*1e9
let leak_l350_na_um = abs(i(Vm350))/20*1e9
echo "leak_l150_na_um = $&leak_l150_na_um"
echo "leak_l180_na_um = $&leak_l180_na_um"
echo "leak_l190_na_um = $&leak_l190_na_um"
echo "leak_l200_na_um = $&leak_l200_na_um"
echo "leak_l210_na_um = $&leak_l210_na_um"
echo "leak_l250_na_um = $&leak_l250_na_um"
echo "leak_l350_na_um = $&leak_l350_na_um"
.endc
.end
