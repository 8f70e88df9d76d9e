* tfb_busbuf test-bus buffers

.subckt tfb_busbuf vdd vss en enb nbias pbias gp gn drive_p drive_n tbus_p tbus_n

* gate sampling switches
* The buffer inputs reach gp and gn only through these, so in normal mode the loop's
* high-impedance nodes see one small junction each in place of the input pairs.
XSWP gp_sample enb gp vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest lvt pfet, about 1 fF on gp when open, carries gate charge only
XSWN gn_sample en gn vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest lvt nfet, about 1 fF on gn when open, carries gate charge only

* gp buffer input pair
* Each buffer senses the bus beyond the tfb_ctrl switch, so the switch is inside its loop.
XMP1 pmirror gp_sample ptail vss sky130_fd_pr__nfet_01v8_lvt W=48 L=1 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74 $ weak inversion, 107 uS at 5 uA at ff_hot, so the 0.18 uA bus load costs 1.6 mV
XMP2 drive_p tbus_p ptail vss sky130_fd_pr__nfet_01v8_lvt W=48 L=1 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74 $ twin of XMP1

* gp buffer mirror
* The loop gain is only about 30, so each mirror is sized for its diode to sit where its
* input does at every corner, which keeps the pair and the mirror balanced and the
* systematic offset near zero.
XMP3 pmirror pmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt W=96 L=2 nf=6 ad=13.92 as=18.56 pd=97.74 ps=130.3 $ lvt at 0.11 uA/sq sits within 1 mV of gp at ff_hot, where only 0.23 V is left, and 20 mV below it at ss_cold; L=2 for matching
XMP4 drive_p pmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt W=96 L=2 nf=6 ad=13.92 as=18.56 pd=97.74 ps=130.3 $ twin of XMP3

* gp buffer tail
XMPT ptail_source nbias vss vss sky130_fd_pr__nfet_01v8 W=100 L=4 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5 $ 10 nbias units, 10 uA slews the 100 pF bus at 0.1 V/us
XMPTSW ptail en ptail_source vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ opens the tail outside the gate-monitor mode, keeps 0.37 V for the tail at ss_cold

* gn buffer input pair
XMN1 nmirror gn_sample ntail ntail sky130_fd_pr__pfet_01v8_lvt W=96 L=1 nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.9 $ weak inversion, lvt and its own well for the tail's headroom at ss_cold; W=96 for matching
XMN2 drive_n tbus_n ntail ntail sky130_fd_pr__pfet_01v8_lvt W=96 L=1 nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.9 $ twin of XMN1

* gn buffer mirror
XMN3 nmirror nmirror vss vss sky130_fd_pr__nfet_01v8 W=48 L=2 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74 $ regular nfet at 0.12 uA/sq sits 17 mV below gn at ff_hot and 28 mV above it at ss_cold; L=2 for matching
XMN4 drive_n nmirror vss vss sky130_fd_pr__nfet_01v8 W=48 L=2 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74 $ twin of XMN3

* gn buffer tail
* The gn buffer runs at 6 uA against 10 uA, so its lower gm turns the smaller gn load
* current into an error close to the gp buffer's, and the two cancel in tbus_p - tbus_n.
XMNT ntail_source pbias vdd vdd sky130_fd_pr__pfet_01v8 W=60 L=2 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32 $ 6 pbias units, 6 uA
XMNTSW ntail enb ntail_source vdd sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ opens the tail outside the gate-monitor mode, keeps 0.39 V for the tail at ss_cold

.ends tfb_busbuf
