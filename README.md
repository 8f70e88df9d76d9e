# troughfree-buffer

troughfree-buffer is a unity-gain class-AB buffer on SKY130 for the housekeeping ADC inputs and reference pins of a power-management chip. Its output-stage quiescent current (IQ) is held inside 50 to 200 uA over process, supply (1.62 to 1.98 V), temperature (-40 to 125 C) and mismatch by a translinear floating class-AB control, so crossover distortion does not come back when cold and the output stage does not run away when hot.

The buffer is a two-stage Miller amplifier. A low-threshold NMOS pair with a low-threshold PMOS mirror load drives the output PMOS gate `gp`. A floating PMOS (MPF) and a floating NMOS (MNF) sit between `gp` and the output NMOS gate `gn`, and their gates are held by two diode stacks (MP5 and MP6 from vdd, MN7 and MN8 from vss). The loops VSG(MP5) + VSG(MP6) = VSG(MPO) + VSG(MPF) and VGS(MN7) + VGS(MN8) = VGS(MNO) + VGS(MNF) set IQ to 20 times the stack current, which is a copy of the reference current from the bench.

```
 iref -->[tfb_bias]--nbias, pbias---------------+
            |  pstack (sink), nstack (source)   |
            v                                   v
 in  -->+ [tfb_input] -------- gp ---+-------------------+    vddo
 out -->-  nlvt pair, plvt mirror,   |    [tfb_core]     |      |
           top source into gp        |    MPF     MNF    +----[MPO]
                                     |    (floating)     |      +------ out
           bottom sink from gn - gn -+-------------------+----[MNO]
                                      MP5, MP6 / MN7, MN8    replica MNR -> atest
 [tfb_comp] Miller capacitors with nulling resistors from out to gp and to gn
 pd, iqmon, vgmon -->[tfb_ctrl]--> bias kill, gp and gn pulls, atest, tbus_p, tbus_n
```

## Results

Every figure below comes from one run of `signoff run signoff/troughfree.toml` (kind models, schematic netlists with junction areas and estimated wire loads, no layout extracted) on 2026-12-25, at the corners tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 125 C) and ff_hot (1.98 V, 125 C). The IQ row also runs 30 fixed-seed mismatch samples at three temperatures. Only SIGNOFF PASS is signed off, and that run ended SIGNOFF OPEN because the rows listed in `signoff/pending` are not built yet.

| Row | Limit | Worst figure | Where | Source |
|---|---|---|---|---|
| Output-stage quiescent current | 50 to 200 uA | 87.3 to 170.0 uA | ff_hot at 125 C, sample 8 | schematic |
| Phase margin | at least 50 deg | 57.8 deg | ff_hot | schematic |
| THD, 0.4 Vpp at 100 kHz into 1 kOhm and 20 pF | at most -55 dBc | -56.1 dBc | ss_hot | schematic |
| Source current, 0.3 V below vdd | at least 4 mA | 4.17 mA | ss_hot | schematic |
| Sink current, 0.3 V above vss | at least 4 mA | 13.0 mA | ss_hot | schematic |
| Total supply current | at most 320 uA | 187 uA | tt | schematic |
| Start-up after a 1 us to 1 ms supply ramp | at most 20 us | 0.40 us | ss_cold, 1 us ramp | schematic |
| Tracking error, 0.8 to 1.25 V, typical | at most 5 mV | 2.07 mV | tt | schematic |
| Tracking error, 0.8 to 1.25 V | at most 5 mV | 3.44 mV | ff_hot | schematic |
| Power-down supply current at 125 C (stretch) | at most 1000 nA | 6426 nA, missed | ff_hot | schematic |

The core alone, fed with bench stack and floating currents, gives IQ of 99.0 uA at ss_cold to 150.3 uA at ff_hot on the schematic (`signoff sim signoff/tfb_core.toml core_quiescent` at each corner). Its row in `signoff/tfb_core.toml` waits for the layout. The model, the test register, its flow and the core layout are not built yet. Their rows stand open in `signoff/pending`, which CI prints.

## Using it

You need the sign-off command `signoff`, which is installed on the project's machines, together with ngspice, Python 3 with NumPy and pytest, and the SKY130 PDK under `$PDK_ROOT`. The project does not contain or wrap the checks that `signoff` makes. Its last line is the verdict, and only SIGNOFF PASS is signed off.

| Command | What it does |
|---|---|
| `make` | runs every bench once at tt through `signoff sim` and prints the figures (`make CORNER=ss_cold` for another corner) |
| `make check` | runs the project's own tests, prints `signoff/pending`, then `signoff run` on each configuration in `signoff/` |
| `bash .ci/run` | installs the packages, then `make check`, then prints the test count |

`signoff/troughfree.toml` holds the whole buffer at schematic level and `signoff/tfb_core.toml` holds the output stage alone, which will carry the drawn layout. Both include the locked limits next to them.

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
| iqmon | input | connects the replica of the output NMOS (1/20) to atest |
| vgmon | input | connects gp and gn to tbus_p and tbus_n through 20 kOhm each |
| atest | analog | replica current IQ/20, sunk from the tester |
| tbus_p, tbus_n | analog | the voltage between the output gates |

`tfb_amp` is the same circuit with `inp` and `inn` as pins, and `tfb_buffer` ties `inn` to `out`. Both are included by the testbenches and are not listed as cells.

## Files

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit for each block, and the two levels above |
| `benches/` | ngspice testbenches, the shared tester pins, and the two measurement scripts (THD and start-up settling) |
| `signoff/` | configurations, the locked limits and the pending list |
| `tests/` | tests of the measurement scripts and of the netlist rules, and the planted faults |
| `doc/` | design review findings and design notes |
