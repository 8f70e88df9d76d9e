* tfb_amp two-stage class-AB amplifier

.subckt tfb_amp vdd vddo vss inp inn out iref pd iqmon vgmon atest tbus_p tbus_n

Xbias vdd vss iref pdi pdbi nbias pbias pstack nstack tfb_bias
Xinput vdd vss inp inn gp gn nbias pbias tfb_input
Xcore vdd vddo vss gp gn out pstack nstack vddh hdrg tfb_core
Xcomp vss gp gn out tfb_comp
Xctrl vdd vddo vss pd iqmon vgmon pdi pdbi hdrg vddh gp gn ren renb iqrep atest tbus_p tbus_n tfb_ctrl
Xreplica vdd vss inp nbias pbias ren renb iqrep tfb_replica

* estimated wire loads between blocks
* The core's own wiring comes from its extraction, so these are the runs from the
* other blocks to the core's edge, with out and the gates as the longest.
Cwgp gp vss 40f
Cwgn gn vss 40f
Cwout out vss 60f
Cwps pstack vss 10f
Cwns nstack vss 10f
Cwvddh vddh vss 10f
Cwinp inp vss 10f
Cwinn inn vss 10f

.ends tfb_amp
