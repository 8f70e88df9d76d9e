* tfb_amp two-stage class-AB amplifier

.subckt tfb_amp vdd vddo vss inp inn out iref pd iqmon vgmon atest tbus_p tbus_n chclk

Xbias vdd vss iref pdi pdbi nbias pbias pstack nstack tfb_bias
Xchop vdd vss chclk pdi ia iab ib ibb ma mab mb mbb tfb_chopclk
Xinput vdd vss inp inn gp gn nbias pbias pstack nstack ia iab ib ibb ma mab mb mbb tfb_input
Xcore vdd vddo vss gp gn out pstack nstack vddh hdrg tfb_core
Xcomp vss gp gn out vddh tfb_comp
Xctrl vdd vddo vss pd iqmon vgmon pdi pdbi hdrg vddh gp gn ren renb iqrep atest tbus_p tbus_n vgmon_buf vgmon_bar tbus_drive_p tbus_drive_n tfb_ctrl
Xbusbuf vdd vss vgmon_buf vgmon_bar nbias pbias gp gn tbus_drive_p tbus_drive_n tbus_p tbus_n tfb_busbuf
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

* test-bus buffers
* They sit beside tfb_ctrl, so only the bias lines run far.
Cwnbias nbias vss 10f
Cwpbias pbias vss 10f
Cwdrivep tbus_drive_p vss 5f
Cwdriven tbus_drive_n vss 5f

* chopper phase lines
* The clock block sits beside the first stage, so each line is a short run of about 30 um.
Cwia ia vss 5f
Cwiab iab vss 5f
Cwib ib vss 5f
Cwibb ibb vss 5f
Cwma ma vss 5f
Cwmab mab vss 5f
Cwmb mb vss 5f
Cwmbb mbb vss 5f
Cwchclk chclk vss 10f

.ends tfb_amp
