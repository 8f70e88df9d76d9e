# troughfree-buffer

troughfree-buffer is a unity-gain class-AB buffer on SKY130 for the housekeeping ADC inputs and reference pins of a power-management chip. Its output-stage quiescent current (IQ) is held inside 50 to 200 uA over process, supply (1.62 to 1.98 V), temperature (-40 to 125 C) and mismatch by a translinear floating class-AB control, so crossover distortion does not come back when cold and the output stage does not run away when hot.

The buffer is a two-stage Miller amplifier. A low-threshold NMOS pair drives PMOS diodes, whose 1:1 copies deliver the signal through cascodes into the output NMOS gate `gn` and into a cascoded NMOS mirror whose output is `gn`. A floating PMOS (MPF) and a floating NMOS (MNF) sit between `gp` and the output NMOS gate `gn`, and their gates are held by two diode stacks (MP5 and MP6 from vdd, MN7 and MN8 from vss). The loops VSG(MP5) + VSG(MP6) = VSG(MPO) + VSG(MPF) and VGS(MN7) + VGS(MN8) = VGS(MNO) + VGS(MNF) set IQ to 20 times the stack current, which is a copy of the reference current from the bench.

```
 iref -->[tfb_bias]--nbias, pbias, pstack, nstack-------------+
                                                              |
 in  -->+ [tfb_input]  CHI, nlvt pair, PMOS diodes,           v
 out -->-  1:1 copies with CHO into cascodes ---- gn ---+    vddo
           cascoded NMOS mirror with CHN -------- gn    |     |
           feed PT with CHT ------------ gp ---+        |   [MPH] header
           twin feed and replica pair (dp, dn) |        |     |
                                               | [tfb_core]  [MPO]
                                               |  MPF   MNF   +------ out
                                               +--(floating)--+
                                          MP5, MP6 / MN7, MN8 [MNO]
 [tfb_comp] Miller capacitors with nulling resistors from out to gp and to gn,
            a gate-coupling capacitor from gn to gp, and a ripple-cancel
            capacitor from vddh to gn
 chclk -->[tfb_chopclk]--> divide by two, phases for CHI, CHO, CHN and CHT
 in -->[tfb_replica] 1/20 unloaded copy of the amplifier, its MNO copy -> iqrep
 pd, iqmon, vgmon -->[tfb_ctrl]--> bias kill, header gate, gp and gn pulls,
                                   replica enable, atest, bus switches
 gp, gn -->[tfb_busbuf] two unity-gain OTAs, on with vgmon --> tbus_p, tbus_n
```

The first stage is chopped. `tfb_chopclk` divides `chclk` by two and drives four choppers: CHI swaps the inputs at the pair's gates, CHO swaps the PMOS copies between the cascodes' sources, CHN swaps the NMOS mirror devices beneath their cascodes, and CHT swaps the floating pair's feed PT and its twin between `gp` and the replica node `dp`. CHI breaks before make and the other three make before break, inside CHI's gap. With `chclk` held at either level the first stage is not chopped, and the divider keeps its state. `pd` resets the divider to state A.

In power-down the header MPH cuts vddo from MPO's source (`vddh`), the bias mirrors are cut, `gp` is pulled to `vddh` and `gn` to vss, so the output floats. The IQ monitor takes its current from `tfb_replica`, a 1/20 copy of the amplifier that follows `in` with nothing on its output, so `atest` reads IQ/20 whatever the load on `out`. The replica runs only while `iqmon` is high. The gate monitor drives the test bus from `tfb_busbuf`, two unity-gain OTAs that run only while `vgmon` is high, so the tester's load never reaches `gp` or `gn`.

A production tester selects normal mode, power-down, the IQ replica or the gate voltage through `tfb_testreg` (`rtl/tfb_testreg.sv`), a four-bit serial register that latches a frame of key 1, 0 and two mode bits at the first `tck` edge with `ten` low. `model/tfb_buffer_model.sv` is a real-number model of the buffer for chip-level simulation, whose parameters come from block runs at the corner that the model bench is given. `doc/datasheet.rst` is the user's guide to the pins, modes, frames, figures and conditions of use.

The core (`tfb_core`: MPH, MPO, MNO, the stacks and the floating pair) is drawn by `layout/tfb_core.py` and judged extracted. The other blocks are simulated from their schematics with estimated wire loads between blocks.

![tfb_core layout](doc/tfb_core_layout.png)

## Results

Every figure below comes from the run of `signoff run signoff/troughfree.toml` that `.ci/run` made on a fresh clone of commit fc20ca3 on 2026-12-26 with an empty HOME (kind models, with the extracted core and the other blocks as schematic netlists with junction areas and estimated wire loads), at the corners tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 125 C) and ff_hot (1.98 V, 125 C), and the project's own corner ss_cold_low (ss_cold with the passives low). The IQ row runs 30 fixed-seed mismatch samples at three temperatures at tt, ss_cold and ff_hot, the atest and read-back rows 30 samples at tt, and the chopped-offset rows 30 samples at every corner. Every locked row was met with `chclk` held low, and the four planted faults were caught (a Miller capacitor returned to vss, a nulling resistor ten times too long, a register that takes three-bit frames, and an NMOS mirror chopper switch on the wrong phase). The run ended SIGNOFF OPEN on `troughfree`, with 72 of 74 rows met and the 2 others listed in `signoff/pending`, and SIGNOFF PASS on `tfb_core`. The buffer is not signed off while those rows are open. CI took 26 min 43 s on 8 cores and ran the project's 139 tests. The model rows and the settling times come from the same kind of run on a fresh clone of commit 2921a22 on 2026-12-26, which changed the model and its bench and no circuit. That run ended SIGNOFF OPEN with the same 72 of 74 rows met and the same 2 open, caught the four faults (the long nulling resistor at 33.6 % on the model row) and ended SIGNOFF PASS on `tfb_core`. It took 33 min 21 s on 8 cores, over the 30-minute aim, and ran 153 tests. Commit 3307dc7 then swept the model bench's swing deck in 36 steps in place of 10 mV steps, which gives the same swing at tt, ss_cold and ff_hot and cut that deck at tt from 2 min 38 s to about 35 s; no whole CI run has been made since. The datasheet, `doc/datasheet.rst`, gives the figures with the conditions of use.

signoff's table marks the analog rows "met on the schematic" because every block but the core is simulated from its schematic. The core is the extracted layout in every row.

| Row | Limit | Worst figure | Where |
|---|---|---|---|
| Output-stage quiescent current | 50 to 200 uA | 87.3 to 165.3 uA | ss_cold at -40 C; ff_hot at 125 C |
| Phase margin, both held chop states | at least 50 deg | 56.7 deg | ss_cold |
| THD, 0.4 Vpp at 100 kHz into 1 kOhm and 20 pF | at most -55 dBc | -59.6 dBc | ss_hot |
| Source current, 0.3 V below vdd | at least 4 mA | 12.06 mA | ss_hot |
| Sink current, 0.3 V above vss | at least 4 mA | 12.87 mA | ss_hot |
| Total supply current | at most 320 uA | 237.0 uA | tt |
| Start-up after a 1 us to 1 ms supply ramp | at most 20 us | 1.14 us | ss_cold, 1 us ramp |
| Tracking error, 0.8 to 1.25 V, typical | at most 5 mV | 0.22 mV | tt |
| Tracking error, 0.8 to 1.25 V | at most 5 mV | 0.32 mV | ss_hot |
| Model against transistors, settling to 1 mV after a 50 mV step, the worse of the step up and the step down | at most 15 % | 2.9 % (run of 2921a22) | tt |
| Test register bench, failed checks; reset test, unknown outputs | 0 | 0; 0 | Icarus |
| Test register route violations; setup and hold slack, slow and fast | 0; at least 0 ns | 0; 9.65, 9.87, 0.91, 0.24 ns | OpenROAD, sky130hd |
| Power-down supply current at 125 C (stretch) | at most 1000 nA | 346 nA | ff_hot |

The project's own rows for the test modes (static tester pins, and the register in Icarus through d_cosim) are all met: replica start 0.55 us, recovery 1.42 us, rise of out above in when power-down ends 142 mV, supply with the replica off 273 uA, mode line 6.5 ns after the latch edge, atest 80.1 to 130.1 % of IQ/20 over 30 samples at tt and 97 to 109 % with the register, and read-back of `gp - gn` on the test bus 0.04 to 1.96 mV over 30 samples at tt (0.75 mV at most with the register at every corner, without mismatch).

The project's own rows for the chopped mode, with `chclk` at 2 MHz, and for the model at the other corners:

| Row | Limit | Figure | Where |
|---|---|---|---|
| Mean of out against the source over 4 chop periods at 1.0 V, 30 samples | -100 to 100 uV | -80.1 to 136.9 uV, missed (2 of 150) | ff_hot |
| Mean at 0.8 V and at 1.25 V, without mismatch | -100 to 100 uV | 76.6 uV; -66.2 uV | ff_hot; ss_hot |
| DC loop gain at 1 Hz | at least 70 dB (75 dB at tt and ss_cold) | 77.1 dB (90.1 dB) | ff_hot (tt) |
| Ripple on out, 30 samples | at most 6 mV | 0.64 to 19.4 mV, missed (59 of 150) | every corner |
| Held offset, state A and state B, without mismatch | -5 to 5 mV | -0.003 mV | tt |
| Mean current of the in pin over whole chop periods | -5 to 5 nA | -0.86 nA | ff_hot |
| Divider state after a pd pulse; after one rising edge, 30 samples | A; B | A; B | every corner |
| CHI gap at the switches, 30 samples | 2 to 5 ns | 2.43 to 4.44 ns | ff_hot; ss_cold |
| Overlap of CHO, CHN and CHT at the switches, 30 samples | 0 to 1 ns | 0.36 to 0.88 ns | ff_hot; ss_cold |
| Margin of the overlap inside the CHI gap, 30 samples | at least 0 ns | 0.79 ns | ff_hot |
| Current difference of the feeds PT and PT', 30 samples | -20 to 20 nA | -6.5 to 10.4 nA | ss_hot; ff_hot |
| Chop duty with a 30/70 chclk | 49 to 51 % | 49.96 to 50.00 % | every corner |
| Clock block supply current | at most 5 uA | 1.98 uA | ff_hot |
| Excursion when chclk starts; stops | at most 6 mV | 0.49 mV; 0.02 mV | ff_hot |
| THD with chclk running | at most -55 dBc | -59.6 dBc | ss_hot |
| Tracking error with chclk running, out against the source | at most 5 mV | 3.38 mV | ss_hot |
| Start-up with chclk running, out against the source | at most 20 us | 1.15 us | ss_cold, 1 us ramp |
| Supply current with chclk running | at most 320 uA | 238.3 uA | tt |
| Power-down current at 125 C with chclk running | at most 1000 nA | 346 nA | ff_hot |
| Output noise, 1 Hz to 10 MHz, chclk held | at most 88 uVrms | 79.1 uVrms | ff_hot |
| Supply rejection at 1 MHz, vdd and vddo together | at least 36.3 dB | 41.5 dB | ss_hot |
| Model against transistors at ss_cold; at ff_hot, the worse of the step up and the step down | at most 15 % | 3.1 %; 4.6 % (run of 2921a22) | ss_cold; ff_hot |

The chopped mean misses at ff_hot because the threshold spread of the cascodes, which no chopper encloses, reaches the output through the mirrors' output conductance. The ripple misses because the loop follows the chopped offset, and the stage's unchopped offset has a sigma of 2.7 mV over the samples. Both rows have three recorded attempts on the high-gain stage in `doc/attempts/`, and the design notes explain each cause. `signoff/pending` also lists the plan's 3 mV budget for `gp - dp`, which the stage does not meet, two misses at the crossings and the blocks that are not drawn yet.

Outside CI, the `loop` bench at the 66 crossings of `benches/crossings.toml` (commit 440a5bb, before the test-bus buffers were enlarged) reads the phase margin at 40.9 to 49.7 deg at six crossings (fast PMOS, cold or room temperature, passives high) and the DC loop gain at 67.9 and 68.9 dB at fs, 1.62 V, 125 C. A compensation that lifts the six crossings above 60 deg moved the model row past 15 % at tt with the two-pole model of that time (the present model has not been run with it), and a wider CHT that lifts the DC gain raises the chopped mean at ff_hot, so both cases are listed in `signoff/pending` with their records. Start-up with `chclk` running, which missed at eight crossings at 1.98 V on commit 5b7439b, reads 0.99 to 1.63 us there since the clock block's CHO and CHT drivers were made smaller (commit 440a5bb). `make crossings` was last run whole on commit 5b7439b, and `make cload` on the same commit (28 pF keeps 50 deg at the sign-off corners). `make iq-spread` was last run before the first stage was chopped.

## Using it

You need the sign-off command `signoff`, which is installed on the project's machines, together with ngspice, Icarus Verilog, Yosys, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, Python 3 with NumPy and pytest, and the SKY130 PDK under `$PDK_ROOT`. `make datasheet` also needs matplotlib, which CI does not install because CI does not draw the plots. The project does not contain or wrap the checks that `signoff` makes. Its last line is the verdict, and only SIGNOFF PASS is signed off.

| Command | What it does |
|---|---|
| `make` | draws the core, then runs every bench once at tt through `signoff sim` and prints the figures (`make CORNER=ss_cold` for another corner) |
| `make layout` | writes `build/layout/tfb_core.gds` from `layout/tfb_core.py` |
| `make layout-png` | remakes `doc/tfb_core_layout.png` from the built layout |
| `make check` | runs the project's own tests, prints `signoff/pending`, draws the core, then `signoff run` on each configuration in `signoff/` |
| `make crossings` | runs the shortest benches at 66 crossings of process, supply, temperature and passives and prints the worst figure of each row (about 56 minutes on 8 cores, outside CI; it exits non-zero while a row misses there) |
| `make iq-spread` | runs the IQ row with 300 mismatch samples at ff_hot, 125 C and at ss_cold, -40 C (outside CI) |
| `make cload` | runs the loop bench at every corner with 20 to 30 pF of load capacitance (outside CI; the 30 pF point misses the phase-margin row at ss_cold_low, so it exits non-zero) |
| `make chop-cases` | runs the loop, THD, drive, quiescent and follow benches with `chclk` held high, and the range bench with `chclk` at 0.5 and 4 MHz (outside CI) |
| `make datasheet` | redraws the datasheet's plots in `doc/` from the last `signoff run` in `build/signoff/troughfree` and the layout picture |
| `bash .ci/run` | installs the packages, then `make check`, then prints its own run time and the test count |

`signoff/troughfree.toml` holds the whole buffer with the extracted core and `signoff/tfb_core.toml` holds the drawn output stage alone. Both include the locked limits next to them. `benches/crossings.toml` holds the crossings for `make crossings` and is not a sign-off configuration.

## Pins of tfb_buffer

| Pin | Direction | Description |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V, bias and first stage |
| vddo | supply | output PMOS only, tied to vdd on the chip, kept apart so that the benches read IQ |
| vss | ground | |
| in | input | 0.8 to 1.25 V |
| out | output | load 5 kOhm parallel with 20 pF |
| iref | input | 10 uA reference current sunk by the buffer, not counted in the supply current |
| pd | input | power-down, active high; out is high impedance while it stays within the input range. Held near vdd by another driver at 125 C, out draws current into in through the input chopper |
| iqmon | input | enables tfb_replica and connects its output NMOS copy (IQ/20) to atest |
| vgmon | input | drives tbus_p and tbus_n with the voltages of gp and gn through a buffer each |
| atest | analog | replica current IQ/20 at zero output current, sunk from the tester, whatever the load on out |
| tbus_p, tbus_n | analog | the voltage between the output gates |
| chclk | input | chopper clock, 2 MHz, logic levels on vdd; held at either level, the first stage is not chopped |

`tfb_amp` is the same circuit with `inp` and `inn` as pins, and `tfb_buffer` ties `inn` to `out`. Both are included by the testbenches and are not listed as cells.

## Files

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit for each block, and the two levels above |
| `rtl/` | the test register `tfb_testreg` in SystemVerilog |
| `model/` | the real-number model `tfb_buffer_model` in SystemVerilog |
| `flow/` | the OpenROAD flow's design configuration, constraints and the route and slack scripts for the test register |
| `benches/` | ngspice testbenches, the shared tester pins, the measurement scripts (THD, start-up and step settling), the model bench's loop fit, the test-mode measurement shared by both test-mode decks, the model bench, the register's Icarus bench, the flow script, the header leakage deck and the crossings run with its configuration |
| `layout/` | the klayout.db script that draws `tfb_core` |
| `signoff/` | configurations, the locked limits and the pending list |
| `tests/` | tests of the measurement scripts, the model bench and its loop fit, the model's chopper (with its Icarus bench in `tests/cases/`), the crossings script and the netlist rules, and the planted faults |
| `doc/` | the datasheet with its plots and their script, design review findings, design notes, the records of three attempts on each open row (`doc/attempts/`), and the layout picture with the script that makes it |
