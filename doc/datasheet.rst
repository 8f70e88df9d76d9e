troughfree-buffer datasheet
===========================

troughfree-buffer is a unity-gain class-AB buffer on SKY130 for the ADC inputs and reference pins of a power-management chip. You feed it a voltage between 0.8 and 1.25 V on ``in``, and it drives the same voltage into 5 kOhm parallel with 20 pF on ``out``. The quiescent current of its output stage stays between 50 and 200 uA over process, supply (1.62 to 1.98 V), temperature (-40 to 125 C) and mismatch, because a translinear floating class-AB control sets it as 20 times a copy of the 10 uA reference current that you sink from ``iref``. Crossover distortion therefore does not return when cold, and the output stage does not run away when hot.

The buffer is a two-stage Miller amplifier. A low-threshold NMOS pair delivers its signal through cascodes into the output NMOS gate ``gn``, and a floating PMOS and a floating NMOS between ``gn`` and the output PMOS gate ``gp`` carry it to ``gp`` and hold the two gates apart. A serial test register selects power-down and two test modes, which let a production tester read the output-stage bias.

Every figure in this datasheet comes from the run of ``signoff run signoff/troughfree.toml`` that ``.ci/run`` made on a fresh clone of commit fc20ca3 on 2026-12-26, unless a row names another run. The settling times and the model's figures come from the same kind of run on commit 2921a22, which changed the model and its bench and no circuit. In both runs the output stage (``tfb_core``) is simulated from its extracted layout and the other blocks from their schematics, with junction areas and estimated wire loads between blocks. Every row of the specification was met in both runs with ``chclk`` held low. Some of the project's own rows are open, listed under Limitations, so the buffer is not signed off.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Pin
     - Direction
     - Description
   * - vdd
     - supply
     - 1.62 to 1.98 V, bias and first stage
   * - vddo
     - supply
     - output PMOS through its power-down header. Tie it to vdd on the chip.
   * - vss
     - ground
     -
   * - in
     - input
     - 0.8 to 1.25 V
   * - out
     - output
     - follows ``in``; high impedance in power-down while ``out`` stays within the input range. Held near vdd by another driver at 125 C, ``out`` draws current into ``in`` through the input chopper.
   * - iref
     - input
     - 10 uA reference current sunk by the buffer, not counted in its supply current
   * - pd
     - input
     - power-down, active high
   * - iqmon
     - input
     - turns on the IQ replica and connects IQ/20 to ``atest``
   * - vgmon
     - input
     - drives ``tbus_p`` and ``tbus_n`` with the voltages of ``gp`` and ``gn`` through a buffer each
   * - atest
     - analog
     - replica current IQ/20, sunk from the tester, whatever the load on ``out``
   * - tbus_p, tbus_n
     - analog
     - the voltage between the output gates
   * - chclk
     - input
     - chopper clock, 2 MHz, logic levels on vdd. Held at either level, the first stage is not chopped.

Drive ``pd``, ``iqmon`` and ``vgmon`` from the test register ``tfb_testreg`` below. Its outputs are plain logic levels on vdd.

Normal operation
----------------

In normal mode the buffer draws 237.0 uA at tt from vdd and vddo together, of which about 130 uA is the output stage's quiescent current. The output sources at least 12.06 mA and sinks at least 12.87 mA with ``out`` 0.3 V from the rail (ss_hot, the weakest corner), so a step of load current or a switched-capacitor ADC input does not pull it out of its class-AB region. After a 50 mV input step at tt the output settles to within 1 mV in 77.6 ns when the step rises from 1.0 V and in 101.2 ns when it falls back (run of commit 2921a22).

The buffer needs no start-up signal. The bias reaches its operating point on any supply ramp from 0 V with a rise time of 1 us to 1 ms, and the output follows ``in`` within 1.14 us after the end of the ramp at worst (ss_cold, 1 us ramp), with ``chclk`` held.

Chopped operation
-----------------

The first stage is chopped when ``chclk`` runs. Drive it at 2 MHz with logic levels on vdd. The buffer divides it by two, so the chop frequency is 1 MHz and the chop duty is 50 % whatever the duty of ``chclk`` (49.96 to 50.00 % with a 30/70 clock, ``chopclk`` bench). Each rising edge of ``chclk`` toggles the chop state between A and B. A held ``chclk``, high or low, stops the chopping and keeps the state that the last edge left, and a ``pd`` pulse resets it to state A. The clock block draws 1.98 uA at most from vdd at 2 MHz, and nothing more while ``pd`` is high, even with ``chclk`` running.

The chopper moves the offset of the input pair, the PMOS mirrors, the NMOS mirror and the floating pair's feed to 1 MHz. The chop frequency lies below the loop's unity-gain frequency, so the loop follows the chopped offset and ``out`` carries a square wave of plus and minus the unchopped offset around its mean. Sample ``out`` over whole chop periods (an even number of ``chclk`` periods, synchronised to ``chclk``) or filter it below 1 MHz. The unchopped offset is large: over 30 mismatch samples at each corner the held offset reads -7.45 to 7.37 mV (sigma 2.7 mV), so with ``chclk`` held a part can sit several millivolts from its input, and the ripple on ``out`` reaches 19.4 mV peak to peak with ``chclk`` running. The mean over whole chop periods reads -80.1 to 136.9 uV over the same samples, within the 100 uV that the design aims at except two samples at ff_hot.

To read each state's own offset, as a tester does, pulse ``pd`` with ``chclk`` low and read state A, then give exactly one rising edge of ``chclk`` and read state B.

.. list-table:: Offset and gain error against the source's own voltage, ``offset`` and ``offset_range`` benches
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Held (unchopped)
     - Chopped
     - Run
   * - Offset at 1.0 V, 30 samples, every corner
     - -7.45 to 7.37 mV
     - -80.1 to 136.9 uV
     - ``offset``
   * - Offset at 1.0 V, 30 samples, tt
     - -7.14 to 7.09 mV
     - -53.5 to 58.2 uV
     - ``offset``
   * - Offset at 1.0 V without mismatch
     - -0.011 to 0.011 mV
     - -20.6 to 25.9 uV
     - ``offset``
   * - Gain error from 0.8 to 1.25 V without mismatch, worst corner
     - -0.014 %
     - -0.026 %
     - ``offset_range``, ff_hot
   * - Gain error from 0.8 to 1.25 V, 30 samples, tt
     - -0.0034 to -0.0029 %
     - -0.0099 to -0.0087 %
     - ``offset_range``, outside CI, commit 5b7439b

The gain error comes from the loop's finite DC gain (77.1 to 96.3 dB over the corners) and, chopped, from the charge of each phase change, which moves a little with the input level. The means at 0.8 and 1.25 V without mismatch are 2.2 to 76.6 uV and -66.2 to -10.7 uV over the corners.

The input chopper's charge lands on a 5 pF capacitor at the ``in`` pin, so the pin moves by at most 1.7 mV for a few nanoseconds at each phase change behind a 1 kOhm source, and its mean current over whole chop periods is -0.20 to -0.86 nA. The error that this current leaves depends on the source's resistance:

.. list-table:: In-pin current and its error, ``offset`` bench without mismatch, out against the source
   :header-rows: 1
   :widths: 25 25 25 25

   * - Source
     - In-pin current
     - Chopped mean
     - Corner
   * - 1 kOhm
     - -0.42 nA
     - -4.5 uV
     - tt, sign-off run
   * - 1 kOhm
     - -0.86 nA
     - 25.9 uV
     - ff_hot, sign-off run
   * - 10 kOhm
     - -0.31 nA
     - -0.8 uV
     - tt, commit 5b7439b
   * - 10 kOhm
     - -0.94 nA
     - 35.2 uV
     - ff_hot, commit 5b7439b
   * - 100 kOhm
     - -0.14 nA
     - 10.0 uV
     - tt, commit 5b7439b
   * - 100 kOhm
     - -0.88 nA
     - 113.2 uV
     - ff_hot, commit 5b7439b

The 10 and 100 kOhm rows come from ``signoff sim signoff/troughfree.toml offset --corner tt,ff_hot --samples 0 --at rsrc=10k,100k`` on commit 5b7439b. The pin's current flows in the source's resistance, so at ff_hot a 100 kOhm source adds about 86 uV to the mean and takes it past 100 uV. Keep the source under about 50 kOhm, or buffer it.

When ``chclk`` starts or stops, ``out`` moves by at most 0.49 mV (``offset_range`` bench). Runs at 0.5 and 4 MHz are given in the design notes.

Noise and supply rejection
--------------------------

The noise figures come from ``.noise`` with ``chclk`` held, in at 1.0 V through 1 kOhm and the 5 kOhm and 20 pF load. The input-referred density includes the 4 nV/rtHz of the 1 kOhm source.

.. list-table:: ``noise`` and ``psrr`` benches, over the corners
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Range
     - Limit
   * - Input-referred noise density at 10 Hz
     - 1160 to 1599 nV/rtHz
     -
   * - Input-referred noise density at 1 kHz
     - 86.9 to 113.5 nV/rtHz
     -
   * - Input-referred noise density at 100 kHz
     - 17.5 to 26.6 nV/rtHz
     -
   * - Output noise, 1 Hz to 10 MHz
     - 49.0 to 79.1 uVrms
     - at most 88 uVrms
   * - Rejection of vdd and vddo together at 1 kHz
     - 85.7 to 100.9 dB
     -
   * - Rejection of vdd and vddo together at 100 kHz
     - 63.9 to 66.8 dB
     -
   * - Rejection of vdd and vddo together at 1 MHz
     - 41.5 to 46.2 dB
     - at least 36.3 dB

ngspice has no periodic noise analysis, so the chopped noise is an estimate: with ``chclk`` running, the 1/f noise of the devices inside the choppers moves to 1 MHz, and the input density below 100 kHz falls to about the white floor that ``.noise`` gives at 100 kHz (17.5 to 26.6 nV/rtHz). The output noise from 1 Hz to 10 MHz is almost all white noise over the closed-loop bandwidth, so chopping hardly changes it.

The rejection is that of vdd and vddo moving together, as they do on the chip, with the 5 kOhm and 20 pF load. A capacitor from the output PMOS's source to ``gn`` cancels the ripple current that the ``gp`` Miller capacitor draws, so the rejection at 1 MHz stays above 36 dB.

Power-down and test modes
-------------------------

In power-down a header cuts vddo from the output PMOS, the bias mirrors are cut and both output gates are pulled off, so ``out`` floats and the buffer draws 346 nA at 125 C at worst (ff_hot), with ``chclk`` held or running. When power-down ends, ``out`` is back within 5 mV of ``in`` after 1.42 us at worst and rises at most 142 mV above ``in`` (ff_hot, from a 1.0 V input). Before that, ``out`` dips below ``in``, further than it rises. When the load holds ``out`` above ``in`` through power-down, ``out`` falls past ``in`` by more than 250 mV at ff_hot. Power-down also resets the chopper to state A. Wait at least 2 us after a mode change before you measure.

With ``iqmon`` high a 1/20 copy of the amplifier (``tfb_replica``) follows ``in`` with nothing on its output, and a copy of its output NMOS sinks IQ/20 from ``atest``. Hold ``atest`` at 1.0 V. The replica has its own mismatch, so ``atest`` reads 80.1 to 130.1 percent of IQ/20 over 30 mismatch samples at tt. Treat it as a go or no-go check of the output stage's bias (a dead stage or a lost reference reads near zero), not as a measurement of IQ.

With ``vgmon`` high the test bus carries ``gp`` on ``tbus_p`` and ``gn`` on ``tbus_n``, so ``tbus_p - tbus_n`` moves with the output-stage bias. Each line is driven by a unity-gain OTA (``tfb_busbuf``) that runs only in this mode, so the tester's load never reaches the gates. With 100 pF parallel 10 MOhm on each bus line the reading differs from the gates' voltage in normal mode by at most 1.96 mV over 30 mismatch samples at tt, and by 0.75 mV at most without mismatch at every corner. The buffers add about 18 uA to the supply current in this mode (254.9 uA at tt, ``model_modes`` deck of the model bench). After ``vgmon`` rises into a discharged bus, ``gp`` is back within 1 mV after about 0.5 us, and the bus lines slew at about 0.1 V/us into their 100 pF, so allow 20 us before you read.

Test register
-------------

``tfb_testreg`` (``rtl/tfb_testreg.sv``) is a serial register clocked by ``tck`` with an asynchronous active-low reset ``rst_n``. Reset gives normal mode.

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Pin
     - Direction
     - Description
   * - tck
     - input
     - clock, 50 MHz at most
   * - rst_n
     - input
     - asynchronous reset, active low
   * - ten
     - input
     - frame enable
   * - tdi
     - input
     - serial data, sampled at rising ``tck`` while ``ten`` is high
   * - tdo
     - output
     - last stage of the shift register
   * - pd, iqmon, vgmon
     - output
     - mode lines to the buffer

To set a mode, raise ``ten`` and give exactly four rising ``tck`` edges with the bits 1, 0 (the key) and then the two mode bits, first bit first. Then lower ``ten`` and give at least one more rising ``tck`` edge. That edge latches the mode, and the mode lines change at it. You may stop ``tck`` after it.

.. list-table::
   :header-rows: 1

   * - Frame (first bit first)
     - Mode
     - pd
     - iqmon
     - vgmon
   * - 1 0 0 0
     - normal
     - 0
     - 0
     - 0
   * - 1 0 0 1
     - power-down
     - 1
     - 0
     - 0
   * - 1 0 1 0
     - IQ replica to ``atest``
     - 0
     - 1
     - 0
   * - 1 0 1 1
     - gate voltage to the test bus
     - 0
     - 0
     - 1

A frame that is shorter or longer than four bits, or that starts with another key, leaves the mode unchanged, and so do further ``tck`` edges with ``ten`` low. The first rising edge with ``ten`` high is always bit one, so a frame after a refused frame starts afresh. Change ``ten`` and ``tdi`` while ``tck`` is low. The mode lines reach the buffer's pins about 6.5 ns after the latch edge through kit buffer cells (``testmodes_register`` run, ss_cold_low).

Electrical characteristics
--------------------------

The table gives each row of the specification, its limit and the worst figure of the run named above over the corners tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 125 C), ff_hot (1.98 V, 125 C) and ss_cold_low (ss_cold with the resistors and capacitors at their low bound). The load is 5 kOhm parallel with 20 pF unless the row says otherwise. The IQ row covers 30 fixed-seed mismatch samples at -40, 27 and 125 C at tt, ss_cold and ff_hot.

.. list-table::
   :header-rows: 1
   :widths: 34 14 18 20 14

   * - Parameter
     - Limit
     - Worst
     - Where
     - Netlist
   * - Output-stage quiescent current
     - 50 to 200 uA
     - 87.3 to 165.3 uA
     - ss_cold, -40 C, sample 7; ff_hot, 125 C, sample 1
     - extracted core
   * - Phase margin, chop state A and state B
     - at least 50 deg
     - 56.7 deg
     - ss_cold
     - extracted core
   * - THD, 0.4 Vpp at 100 kHz into 1 kOhm and 20 pF
     - at most -55 dBc
     - -59.6 dBc
     - ss_hot
     - extracted core
   * - Source current, ``out`` 0.3 V below vdd
     - at least 4 mA
     - 12.06 mA
     - ss_hot
     - extracted core
   * - Sink current, ``out`` 0.3 V above vss
     - at least 4 mA
     - 12.87 mA
     - ss_hot
     - extracted core
   * - Total supply current
     - at most 320 uA at tt
     - 237.0 uA
     - tt
     - extracted core
   * - Start-up after a supply ramp of 1 us to 1 ms
     - at most 20 us
     - 1.14 us
     - ss_cold, 1 us ramp
     - extracted core
   * - Tracking error, 0.8 to 1.25 V
     - at most 5 mV
     - 0.22 mV at tt, 0.32 mV at every corner
     - tt; ss_hot
     - extracted core
   * - Model against transistors, settling to 1 mV after a 50 mV step, the worse of the step up and the step down
     - at most 15 %
     - 2.9 % (run of commit 2921a22)
     - tt
     - model; extracted core
   * - Test register bench, failed checks
     - 0
     - 0
     - Icarus, RTL
     - RTL and model
   * - Test register reset test, unknown outputs
     - 0
     - 0
     - Icarus, RTL
     - RTL
   * - Test register route violations
     - 0
     - 0
     - OpenROAD, sky130hd
     - routed layout
   * - Test register setup and hold slack, 5 % derate
     - at least 0 ns
     - setup 9.65 ns, hold 0.91 ns (slow); setup 9.87 ns, hold 0.24 ns (fast)
     - slow and fast Liberty corners
     - routed layout
   * - Power-down supply current at 125 C (stretch)
     - at most 1 uA
     - 346 nA
     - ff_hot, 125 C
     - extracted core

The project's own rows for the test modes run in the same sign-off run, once with the mode pins driven as static tester pins and once with the register in Icarus setting them through d_cosim. Each runs with the load returned to 1.0 V and again with 5 kOhm from ``out`` to vss, and the worse figure is given.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Parameter
     - Limit
     - Worst
     - Where
   * - ``atest`` against IQ/20, 30 mismatch samples
     - 50 to 150 %
     - 80.1 to 130.1 %
     - tt
   * - Replica start-up after ``iqmon`` rises
     - at most 5 us
     - 0.55 us
     - ss_hot
   * - ``gp - gn`` read back on the test bus
     - at most 5 mV
     - 1.96 mV over 30 samples
     - tt, load to 1.0 V
   * - Recovery after power-down
     - at most 5 us
     - 1.42 us
     - ss_hot, load to vss, set by the register
   * - Rise of ``out`` above ``in`` when power-down ends
     - at most 250 mV
     - 142 mV
     - ff_hot, set by the register
   * - Supply current with the replica off
     - at most 320 uA
     - 273 uA
     - ff_hot
   * - Mode line at the buffer after the latch edge
     - at most 20 ns
     - 6.5 ns
     - ss_cold_low

Conditions of use
-----------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Condition
     - Value
   * - Supply, vdd and vddo tied
     - 1.62 to 1.98 V
   * - Temperature
     - -40 to 125 C
   * - Input range
     - 0.8 to 1.25 V
   * - Reference current into ``iref``
     - 10 uA, ramped with the supply
   * - Load
     - 5 kOhm parallel with 20 pF (1 kOhm for the THD row)
   * - Largest capacitive load for 50 degrees of phase margin
     - 28 pF with 5 kOhm, at the sign-off corners
   * - ``atest`` during the IQ test
     - held at 1.0 V by the tester
   * - Test-bus load
     - 100 pF parallel 10 MOhm on each line
   * - Test register clock
     - 50 MHz at most

The phase margin falls as the load capacitance grows, and it is lowest at ss_cold and ss_cold_low. ``make cload`` sweeps the ``loop`` bench over the load capacitance at every corner (run on commit 5b7439b, the same in both held states):

.. list-table::
   :header-rows: 1

   * - Corner
     - 20 pF
     - 24 pF
     - 28 pF
     - 30 pF
   * - tt
     - 61.6 deg
     - 58.2 deg
     - 55.5 deg
     - 54.3 deg
   * - ss_cold
     - 56.7 deg
     - 55.4 deg
     - 53.9 deg
     - 53.2 deg
   * - ss_hot
     - 67.7 deg
     - 63.8 deg
     - 60.5 deg
     - 59.1 deg
   * - ff_hot
     - 62.2 deg
     - 58.2 deg
     - 54.9 deg
     - 53.4 deg
   * - ss_cold_low
     - 57.3 deg
     - 53.5 deg
     - 50.4 deg
     - 49.1 deg

Keep the capacitance on ``out``, wiring and ADC sampling capacitor included, at or below 28 pF.

Typical curves
--------------

The plots are made by ``doc/plot_datasheet.py`` from the same sign-off run's ``spec/values.csv`` and bench records (``make datasheet``), except where a caption names another run.

.. figure:: iq_temperature.png

   Output-stage quiescent current against temperature at tt, ss_cold and ff_hot. The points are the means of 30 mismatch samples and the bars reach the least and the greatest sample. The dashed lines are the 50 and 200 uA limits.

.. figure:: loop_gain.png

   Loop gain and phase with the loop broken at the inverting input, at every corner. The dashed line is the phase at which the margin is 50 degrees.

.. figure:: thd_spectrum.png

   Spectrum of ``out`` for a 0.4 Vpp, 100 kHz sine into 1 kOhm and 20 pF at ss_hot, the corner with the highest THD, with ``chclk`` held.

.. figure:: startup.png

   ``out`` and the vddo current after a supply ramp of 1 us, with ``in`` at 1.25 V and the load returned to 1.0 V, at every corner.

.. figure:: model_step.png

   50 mV input steps at tt, up from 1.0 V and back down, transistors with the extracted core against the real-number model with its parameters from the same run (run of commit 2921a22). The grey band is the 1 mV settling band.

.. figure:: chop_offset.png

   Offset against the source of each of 30 mismatch samples at every corner, held in state A and state B and chopped (the mean over 4 whole chop periods). The grey band is the 100 uV that the chopped offset aims at.

.. figure:: chop_wave.png

   ``out`` and the ``in`` pin, each less the 1.0 V input, over three chop periods with ``chclk`` at 2 MHz, mismatch sample 1 at tt, with the divider's state below. The square wave is plus and minus that sample's unchopped offset of 3.0 mV, and the ``in`` pin moves by about 1 mV at each phase change.

Real-number model
-----------------

``model/tfb_buffer_model.sv`` models the buffer for chip-level simulation in SystemVerilog with real-valued ports. The source charges the ``in`` pin's capacitance through ``SOURCE_OHM``, 1 kOhm by default as in the benches. The loop is ``wgbw / s * (1 + s / wz) * wn^2 / (s^2 + 2 zeta wn s + wn^2) * exp(-s td)``. Its first stage integrates ``slew * tanh(wgbw * error / slew)``, so it has the loop's gain for small errors and the measured slew rate for large ones. The nulling zero leads it, the delay stands for the poles above the crossover, and the output pole pair follows. The first stage moves ``gn`` at once while ``gp`` follows through the gate-coupling capacitor and the floating pair, so each change of ``out`` moves ``gp - gn`` and with it the output-stage current, which returns over about 100 ns. The current falls after a rising step and rises after a falling one. The model carries that slow mode and takes the loop's figures at the present current, so a falling step rings longer than a rising one, as it does in the transistors. The output is then limited by the measured source and sink currents into the load and by the output swing. The model also gives the supply current in each mode, the ``atest`` current and the test-bus voltages. Its offset follows the chop state: held in state A or B it is that state's offset, and while ``chclk`` runs (a rising edge within one and a half of its periods, with periods under 2.5 us) each state carries a common residual that moves the mean over whole periods to the chopped mean, so chip-level simulation sees both the ripple and the mean.

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Port
     - Type
     - Description
   * - vdd
     - real input
     - supply, for the output swing
   * - in
     - real input
     - input voltage
   * - load_return
     - real input
     - the node that the 5 kOhm load returns to
   * - pd, iqmon, vgmon
     - logic input
     - mode lines from ``tfb_testreg``
   * - chclk
     - logic input
     - chopper clock; its rising edges toggle the chop state, and ``pd`` resets it to state A
   * - out
     - real output
     - output voltage, equal to ``load_return`` in power-down
   * - out_hiz
     - logic output
     - high in power-down, when the real buffer's output floats
   * - idd
     - real output
     - supply current of vdd and vddo in amperes, with the current sourced into the load
   * - iatest
     - real output
     - current sunk from ``atest`` in amperes
   * - tbus_p, tbus_n
     - real output
     - test-bus voltages
   * - tbus_hiz
     - logic output
     - high when the test bus is not driven

The parameters' defaults in ``model/tfb_buffer_model.sv`` are the model bench's parameters at tt in the run of commit 2921a22 named above. Take the parameters of the corner that you simulate from ``model_params.svh`` of a model-bench run, as the model bench itself does. In that run the gate-monitor supply current and bus voltages describe a discharged bus, not the settled mode (see Power-down and test modes). The model bench (``benches/model_bench.py``) runs the ``loop`` deck three times, once as it is and once with 1 uA across the floating pair each way, then the ``drive``, ``powerdown`` and ``offset`` decks and five decks of its own through the corner's models and netlists. It fits the loop records from 100 kHz to 60 MHz (``benches/loop_fit.py``), reads the slow mode and the pin's capacitance from the ``model_ac`` deck's AC record, writes ``model_params.svh`` in its run folder, and steps both the model and the transistors up by 50 mV from 1.0 V and back down. For another corner run ``signoff sim signoff/troughfree.toml model --corner ss_cold`` and take the parameters from that run's ``model_params.svh``.

The model was compared with the transistors on 50 mV steps up and down at tt, ss_cold and ff_hot: its settling time to 1 mV is within 2.9 % of theirs at tt, 3.1 % at ss_cold and 4.6 % at ff_hot in either direction (run of commit 2921a22). Other step sizes were not compared. The fitted loop has no doublet below its crossover, as a nulling resistor far too long would leave, and the model does not describe the offset's spread, the spikes at each chop phase change, noise or the supply rejection.

Layout
------

The output stage with its floating control is drawn by ``layout/tfb_core.py`` and measures 105.5 by 104.6 um. The power-down header stands in a ring of its own as 40 fingers of 100 um. The translinear pairs are common-centroid. Only the core is drawn, and the Miller capacitors, the replica, the bias, the first stage and the control are judged from their schematics.

.. figure:: tfb_core_layout.png

   The drawn core, made by ``doc/plot_layout.py`` from ``build/layout/tfb_core.gds``.

Limitations
-----------

Two of the project's own rows are open and stand in ``signoff/pending`` with the records of the attempts made on them. The chopped mean misses the 100 uV aim in two of 30 samples at ff_hot (136.9 uV at worst), because the cascodes' threshold spread is not chopped. The ripple reaches 19.4 mV against 6 mV, because the loop follows the chopped offset and the unchopped offset has a sigma of 2.7 mV. With ``chclk`` held, every row of the specification is met, but the held offset of a part can reach several millivolts.

The plan's 3 mV budget for ``gp - dp`` is not met (-20.6 to +4.5 mV without mismatch), and only the output stage is drawn. The other blocks, the test-bus buffers among them, are simulated from their schematics with estimated wire loads.

With the supply off, the input chopper's PMOS wells sit at vdd, and their junctions pull the ``in`` pin toward vss through the source's own resistance.

At six of the 66 crossings of process, supply, temperature and passives (``signoff sim benches/crossings.toml loop`` on commit 440a5bb, before the test-bus buffers were enlarged) the phase margin falls to 40.9 to 49.7 degrees, cold or at room temperature with the resistors and capacitors at their high bound and a fast PMOS, and at fs, 1.62 V, 125 C the DC loop gain falls to 67.9 dB. These crossings lie outside the sign-off corners, and both misses are listed open. Start-up with ``chclk`` running through the supply ramp takes 1.63 us at worst at the eight 1.98 V crossings where it used to miss (commit 440a5bb). The IQ spread over 300 samples (``make iq-spread``) was last run before the first stage was chopped.
