* noise of tfb_buffer
.param tramp=1u pdlevel=0
.include $ROOT/benches/tester.inc
.include $ROOT/spice/tfb_amp.spice
.include $ROOT/spice/tfb_buffer.spice

* Select the sparse solver here, because ngspice refuses .noise under KLU.
.option sparse

Vin insrc 0 DC 1.0 AC 1
Rin insrc in 1k
Xdut vdd vddo 0 in out iref pd iqmon vgmon atest tbus_p tbus_n chclk tfb_buffer
Rload out vlr 5k
Cload out vlr 20p

.control
op
let out_v = v(out)
echo "out_v = $&out_v"

* read the input-referred density at three frequencies
* The density is referred to Vin, so the 4 nV/rtHz of the 1 kOhm source resistor is inside it.
noise v(out) Vin lin 1 10 10
let in_10hz_nv = inoise_spectrum*1e9
echo "in_10hz_nv = $&in_10hz_nv"
noise v(out) Vin lin 1 1k 1k
let in_1khz_nv = inoise_spectrum*1e9
echo "in_1khz_nv = $&in_1khz_nv"
noise v(out) Vin lin 1 100k 100k
let in_100khz_nv = inoise_spectrum*1e9
echo "in_100khz_nv = $&in_100khz_nv"

* integrate the output noise over the band
* The last argument keeps every device's contribution, which the resistor check below reads.
noise v(out) Vin dec 20 1 10meg 1
let out_uv = onoise_total*1e6
echo "out_uv = $&out_uv"

* sum head and body of both nulling resistors of tfb_comp
* A resistor that makes no noise leaves no vector, and the run fails on the missing name.
let rp_body = onoise_total_r.xdut.xamp.xcomp.xrp.rbody
let rp_head = onoise_total_r.xdut.xamp.xcomp.xrp.rhead
let rn_body = onoise_total_r.xdut.xamp.xcomp.xrn.rbody
let rn_head = onoise_total_r.xdut.xamp.xcomp.xrn.rhead
let nulling_uv = 1e6*sqrt(rp_body^2 + rp_head^2 + rn_body^2 + rn_head^2)
echo "nulling_uv = $&nulling_uv"
.endc
.end
