* tfb_buffer unity-gain buffer

.subckt tfb_buffer vdd vddo vss in out iref pd iqmon vgmon atest tbus_p tbus_n chclk
Xamp vdd vddo vss in out out iref pd iqmon vgmon atest tbus_p tbus_n chclk tfb_amp
.ends tfb_buffer
