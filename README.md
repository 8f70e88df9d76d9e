# troughfree-buffer

troughfree-buffer is a unity-gain class-AB buffer on SKY130 for the housekeeping ADC inputs and reference pins of a power-management chip. Its output-stage quiescent current (IQ) is held inside 50 to 200 uA over process, supply (1.62 to 1.98 V), temperature (-40 to 125 C) and mismatch by a translinear floating class-AB control, so crossover distortion does not come back when cold and the output stage does not run away when hot.

The buffer is a two-stage Miller amplifier. A low-threshold NMOS pair with a low-threshold PMOS mirror load drives the output PMOS gate `gp`. A floating PMOS (MPF) and a floating NMOS (MNF) sit between `gp` and the output NMOS gate `gn`, and their gates are held by two diode stacks (MP5 and MP6 from vdd, MN7 and MN8 from vss). The loops VSG(MP5) + VSG(MP6) = VSG(MPO) + VSG(MPF) and VGS(MN7) + VGS(MN8) = VGS(MNO) + VGS(MNF) set IQ to 20 times the stack current, which is a copy of the reference current from the bench.

```
 iref -->[tfb_bias]--nbias, pbias-----------------------------+
            |  pstack (sink), nstack (source)                 |
            v                                                 v
 in  -->+ [tfb_input] -------- gp ---+-------------------+   vddo
 out -->-  nlvt pair, plvt mirror,   |    [tfb_core]     |    |
           top source into gp        |    MPF     MNF    |  [MPH] header
                                     |    (floating)     +--[MPO]
           bottom sink from gn - gn -+-------------------+    +------ out
                                      MP5, MP6 / MN7, MN8 +--[MNO]
 [tfb_comp] Miller capacitors with nulling resistors from out to gp and to gn
 in -->[tfb_replica] 1/20 unloaded copy of the amplifier, its MNO copy -> iqrep
 pd, iqmon, vgmon -->[tfb_ctrl]--> bias kill, header gate, gp and gn pulls,
                                   replica enable, atest, tbus_p, tbus_n
```

In power-down the header MPH cuts vddo from MPO's source (`vddh`), the bias mirrors are cut, `gp` is pulled to `vddh` and `gn` to vss, so the output floats. The IQ monitor takes its current from `tfb_replica`, a 1/20 copy of the amplifier that follows `in` with nothing on its output, so `atest` reads IQ/20 whatever the load on `out`. The replica runs only while `iqmon` is high.

A production tester selects normal mode, power-down, the IQ replica or the gate voltage through `tfb_testreg` (`rtl/tfb_testreg.sv`), a four-bit serial register that latches a frame of key 1, 0 and two mode bits at the first `tck` edge with `ten` low. `model/tfb_buffer_model.sv` is a real-number model of the buffer for chip-level simulation, whose parameters come from block runs at the corner that the model bench is given. `doc/datasheet.rst` is the user's guide to the pins, modes, frames, figures and conditions of use.

The core (`tfb_core`: MPH, MPO, MNO, the stacks and the floating pair) is drawn by `layout/tfb_core.py` and judged extracted. The other blocks are simulated from their schematics with estimated wire loads between blocks.

![tfb_core layout](doc/tfb_core_layout.png)

## Results

Every figure below comes from the run of `signoff run signoff/troughfree.toml` that `.ci/run` made on a fresh clone of commit c4615b8 on 2026-12-25 (kind models, with the extracted core and the other blocks as schematic netlists with junction areas and estimated wire loads), at the corners tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 125 C) and ff_hot (1.98 V, 125 C), and the project's own corner ss_cold_low (ss_cold with the passives low, the crossing that bounds the phase margin). The IQ row runs 30 fixed-seed mismatch samples at three temperatures, and the atest rows 30 samples at each corner. That run ended SIGNOFF PASS with its three planted faults caught (a Miller capacitor returned to vss, a nulling resistor ten times too long, and a register that takes three-bit frames), and `signoff/pending` is empty. The datasheet, `doc/datasheet.rst`, gives the same figures with the conditions of use.

signoff's table marks the analog rows "met on the schematic" because every block but the core is simulated from its schematic. The Source column below says which netlist of the core was used.

| Row | Limit | Worst figure | Where | Source |
|---|---|---|---|---|
| Output-stage quiescent current | 50 to 200 uA | 87.5 to 187.2 uA | ss_cold at -40 C; ff_hot at 125 C, sample 25 | extracted core |
| Phase margin | at least 50 deg | 57.6 deg | ss_cold_low | extracted core |
| THD, 0.4 Vpp at 100 kHz into 1 kOhm and 20 pF | at most -55 dBc | -57.6 dBc | ss_hot | extracted core |
| Source current, 0.3 V below vdd | at least 4 mA | 5.78 mA | ss_hot | extracted core |
| Sink current, 0.3 V above vss | at least 4 mA | 13.0 mA | ss_hot | extracted core |
| Total supply current | at most 320 uA | 189 uA | tt | extracted core |
| Start-up after a 1 us to 1 ms supply ramp | at most 20 us | 0.43 us | ss_cold, 1 us ramp | extracted core |
| Tracking error, 0.8 to 1.25 V, typical | at most 5 mV | 0.96 mV | tt | extracted core |
| Tracking error, 0.8 to 1.25 V | at most 5 mV | 1.87 mV | ff_hot | extracted core |
| Model against transistors, settling to 1 mV after a 50 mV step | at most 15 % | 8.3 % (model 66.5 ns, transistors 61.4 ns) | tt | model; extracted core |
| Test register bench, failed checks | 0 | 0 | Icarus | RTL and model |
| Test register reset test, unknown outputs | 0 | 0 | Icarus | RTL |
| Test register route violations | 0 | 0 | OpenROAD, sky130hd | routed layout |
| Test register setup slack, slow and fast, 5 % derate | at least 0 ns | 9.65 ns; 9.87 ns | slow; fast Liberty | routed layout |
| Test register hold slack, slow and fast, 5 % derate | at least 0 ns | 0.91 ns; 0.24 ns | slow; fast Liberty | routed layout |
| Power-down supply current at 125 C (stretch) | at most 1000 nA | 258 nA | ff_hot | extracted core |

The project's own rows for the test modes come from the `testmodes` bench, which drives the mode pins as static tester pins, and the `testmodes_register` bench, where `tfb_testreg` runs in Icarus through d_cosim and drives the pins through kit buffer cells, in the same run. Each runs with the load returned to 1.0 V and again with 5 kOhm from `out` to vss, and the worse figure is given.

| Row | Limit | Worst figure | Where |
|---|---|---|---|
| atest current against IQ/20, 30 samples | 50 to 150 % | 72.3 to 114.8 % | tt, sample 9 |
| Replica start-up after `iqmon` rises | at most 5 us | 0.47 us | ss_hot, load to vss, set by the register |
| `gp - gn` read back on the test bus | at most 5 mV | 2.95 mV | ss_cold, load to vss |
| Recovery after power-down | at most 5 us | 0.83 us | ss_cold, load to vss, set by the register |
| Overshoot of `out` when power-down ends | at most 250 mV | 119 mV | ff_hot |
| Supply current with the replica off | at most 320 uA | 231 uA | ff_hot |
| Mode line at the buffer after the register's latch edge | at most 20 ns | 6.5 ns | ss_cold |

The drive bench also prints the header's drop while sourcing, 7.8 mV at 5.78 mA at ss_hot (about 6.0 mV at 4.4 mA). `signoff run signoff/tfb_core.toml` in the same CI run passed (SIGNOFF PASS): zero DRC errors, an LVS match, capacitance extraction, the planted layout fault caught, and the core alone with bench stack and floating currents gives IQ of 98.7 uA at ss_cold to 156.0 uA at ff_hot on the extracted core. The whole CI run took 15 minutes on 8 cores.

## Using it

You need the sign-off command `signoff`, which is installed on the project's machines, together with ngspice, Icarus Verilog, Yosys, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, Python 3 with NumPy and pytest, and the SKY130 PDK under `$PDK_ROOT`. `make datasheet` also needs matplotlib, which CI does not install because CI does not draw the plots. The project does not contain or wrap the checks that `signoff` makes. Its last line is the verdict, and only SIGNOFF PASS is signed off.

| Command | What it does |
|---|---|
| `make` | draws the core, then runs every bench once at tt through `signoff sim` and prints the figures (`make CORNER=ss_cold` for another corner) |
| `make layout` | writes `build/layout/tfb_core.gds` from `layout/tfb_core.py` |
| `make layout-png` | remakes `doc/tfb_core_layout.png` from the built layout |
| `make check` | runs the project's own tests, prints `signoff/pending`, draws the core, then `signoff run` on each configuration in `signoff/` |
| `make crossings` | runs the shortest benches at 66 crossings of process, supply, temperature and passives and prints the worst figure of each row (12 minutes on 8 cores, outside CI) |
| `make iq-spread` | runs the IQ row with 300 mismatch samples at ff_hot, 125 C and at ss_cold, -40 C (outside CI) |
| `make cload` | runs the loop bench at every corner with 20 to 30 pF of load capacitance (outside CI; the 30 pF point misses the phase-margin row at ss_cold_low, so it exits non-zero) |
| `make datasheet` | redraws the datasheet's plots in `doc/` from the last `signoff run` in `build/signoff/troughfree` and the layout picture |
| `bash .ci/run` | installs the packages, then `make check`, then prints the test count |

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
| pd | input | power-down, active high, output high impedance |
| iqmon | input | enables tfb_replica and connects its output NMOS copy (IQ/20) to atest |
| vgmon | input | connects gp and gn to tbus_p and tbus_n through 20 kOhm each |
| atest | analog | replica current IQ/20 at zero output current, sunk from the tester, whatever the load on out |
| tbus_p, tbus_n | analog | the voltage between the output gates |

`tfb_amp` is the same circuit with `inp` and `inn` as pins, and `tfb_buffer` ties `inn` to `out`. Both are included by the testbenches and are not listed as cells.

## Files

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit for each block, and the two levels above |
| `rtl/` | the test register `tfb_testreg` in SystemVerilog |
| `model/` | the real-number model `tfb_buffer_model` in SystemVerilog |
| `flow/` | the OpenROAD flow's design configuration, constraints and the route and slack scripts for the test register |
| `benches/` | ngspice testbenches, the shared tester pins, the measurement scripts (THD, start-up and step settling), the test-mode measurement shared by both test-mode decks, the model bench, the register's Icarus bench, the flow script, the header leakage deck and the crossings run with its configuration |
| `layout/` | the klayout.db script that draws `tfb_core` |
| `signoff/` | configurations, the locked limits and the pending list |
| `tests/` | tests of the measurement scripts, the model bench, the crossings script and the netlist rules, and the planted faults |
| `doc/` | the datasheet with its plots and their script, design review findings, design notes, and the layout picture with the script that makes it |
