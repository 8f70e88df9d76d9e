* tfb_busbuf test-bus buffers

.subckt tfb_busbuf vdd vss en enb nbias pbias gp gn drive_p drive_n tbus_p tbus_n

* gate sampling switches
* The buffer inputs reach gp and gn only through these, so in normal mode the loop's
* high-impedance nodes see one small junction each in place of the input pairs.
* The switches are long, because at L=0.15 and 0.35 um they leaked into gp and gn at ff, 125 C,
* which no chopper removes, and moved the chopped mean by about 50 uV. Standard-threshold
* switches do not turn on at ss, 1.62 V, -40 C with gp or gn near 0.8 V.
XSWP gp_sample enb gp vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 1 fF on gp when open, L=1 for leakage
XSWN gn_sample en gn vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 1 fF on gn when open, L=1 for leakage

* gp buffer input pair
* Each buffer senses the bus beyond the tfb_ctrl switch, so the switch is inside its loop.
XMP1 pmirror gp_sample ptail vss sky130_fd_pr__nfet_01v8_lvt W=192 L=4 nf=16 ad=27.84 as=31.32 pd=196.64 ps=221.22 $ weak inversion at 5 uA, 768 um2 for matching, L=4 for gain
XMP2 drive_p tbus_p ptail vss sky130_fd_pr__nfet_01v8_lvt W=192 L=4 nf=16 ad=27.84 as=31.32 pd=196.64 ps=221.22 $ twin of XMP1

* gp buffer mirror
* The output side of the mirror follows gp, so at fs and ff, 1.98 V, 125 C it has only
* 0.18 V. Keep the diode near vdd - gp, so that both sides see about the same VSD and the
* low gain of the squeezed mirror leaves little offset.
XMP3 pmirror pmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt W=192 L=4 nf=16 ad=27.84 as=31.32 pd=196.64 ps=221.22 $ lvt at 0.1 uA/sq, diode 14 mV below to 72 mV above gp over the crossings; L=4 for matching
XMP4 drive_p pmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt W=192 L=4 nf=16 ad=27.84 as=31.32 pd=196.64 ps=221.22 $ twin of XMP3

* gp buffer tail
XMPT ptail_source nbias vss vss sky130_fd_pr__nfet_01v8 W=100 L=4 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5 $ 10 nbias units, 10 uA slews the 100 pF bus at 0.1 V/us
XMPTSW ptail en ptail_source vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ opens the tail outside the gate-monitor mode, keeps 0.34 V for the tail at sf, 1.62 V, -40 C

* gn buffer input pair
* In a follower the output-side device of the pair has only its own VSG across it, which
* falls to 0.09 V at fs, 125 C with the well on the source. Tie the well to vdd instead.
* The body effect is largest where the tail has most headroom, so the pair keeps 0.30 V or
* more at every crossing and the tail still keeps 0.31 V at ss, 1.62 V, -40 C.
XMN1 nmirror gn_sample ntail vdd sky130_fd_pr__pfet_01v8_lvt W=192 L=4 nf=16 ad=27.84 as=31.32 pd=196.64 ps=221.22 $ weak inversion, 768 um2 because this pair sets most of the gn buffer's spread
XMN2 drive_n tbus_n ntail vdd sky130_fd_pr__pfet_01v8_lvt W=192 L=4 nf=16 ad=27.84 as=31.32 pd=196.64 ps=221.22 $ twin of XMN1

* gn buffer mirror
XMN3 nmirror nmirror vss vss sky130_fd_pr__nfet_01v8 W=96 L=8 nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.9 $ regular nfet at 0.25 uA/sq, diode 19 mV below to 57 mV above gn over the crossings; L=8 for gain and matching
XMN4 drive_n nmirror vss vss sky130_fd_pr__nfet_01v8 W=96 L=8 nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.9 $ twin of XMN3

* gn buffer tail
* The gn buffer runs at 6 uA against 10 uA, so its lower gm turns the smaller gn load
* current into an error close to the gp buffer's, and the two cancel in tbus_p - tbus_n.
XMNT ntail_source pbias vdd vdd sky130_fd_pr__pfet_01v8 W=60 L=2 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32 $ 6 pbias units, 6 uA
XMNTSW ntail enb ntail_source vdd sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ opens the tail outside the gate-monitor mode

.ends tfb_busbuf
