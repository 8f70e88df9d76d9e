troughfree-buffer datasheet
===========================

troughfree-buffer is a unity-gain class-AB buffer on SKY130 for the ADC inputs and reference pins of a power-management chip. You feed it a voltage between 0.8 and 1.25 V on ``in``, and it drives the same voltage into 5 kOhm parallel with 20 pF on ``out``. The quiescent current of its output stage stays between 50 and 200 uA over process, supply (1.62 to 1.98 V), temperature (-40 to 125 C) and mismatch, because a translinear floating class-AB control sets it as 20 times a copy of the 10 uA reference current that you sink from ``iref``. Crossover distortion therefore does not return when cold, and the output stage does not run away when hot.

The buffer is a two-stage Miller amplifier. A low-threshold NMOS pair drives the output PMOS gate ``gp``, and a floating PMOS and a floating NMOS between ``gp`` and the output NMOS gate ``gn`` hold the two gates apart. A serial test register selects power-down and two test modes, which let a production tester read the output-stage bias.

Every figure in this datasheet comes from the run of ``signoff run signoff/troughfree.toml`` that ``.ci/run`` made on a fresh clone of commit 21d0c58 on 2026-12-25, unless a row names another run. In that run the output stage (``tfb_core``) is simulated from its extracted layout and the other blocks from their schematics, with junction areas and estimated wire loads between blocks. Every row of the specification was met in that run with ``chclk`` held low. The chopped mode has open rows, listed under Limitations, so the buffer is not signed off in that mode.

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
     - follows ``in``; high impedance in power-down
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
     - connects ``gp`` and ``gn`` to ``tbus_p`` and ``tbus_n`` through 20 kOhm each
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

In normal mode the buffer draws 212.7 uA at tt from vdd and vddo together, of which about 130 uA is the output stage's quiescent current. The output sources at least 6.12 mA and sinks at least 12.9 mA with ``out`` 0.3 V from the rail (ss_hot, the weakest corner), so a step of load current or a switched-capacitor ADC input does not pull it out of its class-AB region. After a 50 mV input step the output settles to within 1 mV in 60 ns at tt.

The buffer needs no start-up signal. The bias reaches its operating point on any supply ramp from 0 V with a rise time of 1 us to 1 ms, and the output follows ``in`` within 1.04 us after the end of the ramp at worst (ss_cold, 1 us ramp), with ``chclk`` held.

Chopped operation
-----------------

The first stage is chopped when ``chclk`` runs. Drive it at 2 MHz with logic levels on vdd. The buffer divides it by two, so the chop frequency is 1 MHz and the chop duty is 50 % whatever the duty of ``chclk`` (49.95 to 49.98 % with a 30/70 clock, ``chopclk`` bench). Each rising edge of ``chclk`` toggles the chop state between A and B. A held ``chclk``, high or low, stops the chopping and keeps the state that the last edge left, and a ``pd`` pulse resets it to state A. The clock block draws 4.4 uA at most from vdd at 2 MHz, and nothing more while ``pd`` is high, even with ``chclk`` running.

The chopper moves the offset of the input pair, the mirror and the feed sinks to 1 MHz, and the loop follows it, so ``out`` carries a square wave of plus and minus the unchopped offset around its mean. Sample ``out`` over whole chop periods (an even number of ``chclk`` periods, synchronised to ``chclk``) or filter it below 1 MHz. Over 30 mismatch samples at tt the held offset reads -2.46 to 2.62 mV, and the mean over 8 whole chop periods reads 138 to 396 uV, against the 100 uV that the design aims at. That aim is not met: the part of the offset that belongs to the nodes ``gp`` and ``dm`` rather than to the devices is not chopped, and it moves with temperature and with the passive corner. The ripple on ``out`` reads 7.95 to 12.9 mV peak to peak over the same samples, from the chopped offset and from a spike of a few millivolts at each phase change.

To read each state's own offset, as a tester does, pulse ``pd`` with ``chclk`` low and read state A, then give exactly one rising edge of ``chclk`` and read state B.

.. list-table:: Offset and gain error, ``offset`` and ``offset_range`` benches
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Held (unchopped)
     - Chopped
     - Run
   * - Offset at 1.0 V, 30 samples, tt
     - -2.46 to 2.62 mV
     - 138 to 396 uV
     - ``offset``
   * - Offset at 1.0 V without mismatch, tt
     - 0.092 mV
     - 280 uV
     - ``offset``
   * - Gain error from 0.8 to 1.25 V without mismatch, worst corner
     - -0.30 %
     - -0.34 %
     - ``offset_range``

The gain error comes from the loop's finite DC gain (50 to 57 dB), which chopping does not remove.

The charge of the input chopper's switches kicks the ``in`` pin behind a 1 kOhm source by up to about 50 mV for about 2 ns at each phase change, while ``out`` moves by about 2 mV. A source that another circuit shares sees these kicks. For the same reason the tracking, start-up and THD figures measured against the ``in`` pin are worse with ``chclk`` running, and those rows are open (see Limitations).

When ``chclk`` starts or stops, ``out`` moves by at most 7.49 mV (``offset_range`` bench). Runs at 0.5 and 4 MHz are given in the design notes.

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
     - 475 to 569 nV/rtHz
     -
   * - Input-referred noise density at 1 kHz
     - 44.8 to 53.5 nV/rtHz
     -
   * - Input-referred noise density at 100 kHz
     - 13.8 to 21.2 nV/rtHz
     -
   * - Output noise, 1 Hz to 10 MHz
     - 39.8 to 66.8 uVrms
     - at most 88 uVrms
   * - Rejection of vdd and vddo together at 1 kHz
     - 56.7 to 69.1 dB
     -
   * - Rejection of vdd and vddo together at 100 kHz
     - 56.6 to 67.2 dB
     -
   * - Rejection of vdd and vddo together at 1 MHz
     - 47.3 to 60.3 dB
     - at least 36.3 dB

ngspice has no periodic noise analysis, so the chopped noise is an estimate: with ``chclk`` running, the 1/f noise of the devices inside the choppers moves to 1 MHz, and the input density below 100 kHz falls to about the white floor that ``.noise`` gives at 100 kHz (13.8 to 21.2 nV/rtHz). The output noise from 1 Hz to 10 MHz is almost all white noise over the closed-loop bandwidth, so chopping hardly changes it.

The rejection is that of vdd and vddo moving together, as they do on the chip, with the 5 kOhm and 20 pF load. A capacitor from the output PMOS's source to ``gn`` cancels the ripple current that the ``gp`` Miller capacitor draws, so the rejection at 1 MHz stays above 36 dB.

Power-down and test modes
-------------------------

In power-down a header cuts vddo from the output PMOS, the bias mirrors are cut and both output gates are pulled off, so ``out`` floats and the buffer draws 241 nA at 125 C at worst (ff_hot), with ``chclk`` held or running. When power-down ends, ``out`` is back within 5 mV of ``in`` after 1.09 us at worst and overshoots by at most 120 mV (ff_hot, from a 1.0 V input). Power-down also resets the chopper to state A. Wait at least 2 us after a mode change before you measure.

With ``iqmon`` high a 1/20 copy of the amplifier (``tfb_replica``) follows ``in`` with nothing on its output, and a copy of its output NMOS sinks IQ/20 from ``atest``. Hold ``atest`` at 1.0 V. The replica has its own mismatch, so ``atest`` reads 82 to 124 percent of IQ/20 over 30 mismatch samples. Treat it as a go or no-go check of the output stage's bias (a dead stage or a lost reference reads near zero), not as a measurement of IQ.

With ``vgmon`` high the test bus carries ``gp - gn``, which moves with the output-stage bias. The reading is within 2.94 mV of the gates' own voltage with a tester load of 100 pF parallel 10 MOhm on each bus line.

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
     - 88.6 to 181.0 uA
     - ss_cold, -40 C, sample 14; ff_hot, 125 C, sample 22
     - extracted core
   * - Phase margin, chop state A and state B
     - at least 50 deg
     - 54.3 deg
     - ss_cold
     - extracted core
   * - THD, 0.4 Vpp at 100 kHz into 1 kOhm and 20 pF
     - at most -55 dBc
     - -56.1 dBc
     - ss_cold
     - extracted core
   * - Source current, ``out`` 0.3 V below vdd
     - at least 4 mA
     - 6.12 mA
     - ss_hot
     - extracted core
   * - Sink current, ``out`` 0.3 V above vss
     - at least 4 mA
     - 12.9 mA
     - ss_hot
     - extracted core
   * - Total supply current
     - at most 320 uA at tt
     - 212.7 uA
     - tt
     - extracted core
   * - Start-up after a supply ramp of 1 us to 1 ms
     - at most 20 us
     - 1.04 us
     - ss_cold, 1 us ramp
     - extracted core
   * - Tracking error, 0.8 to 1.25 V
     - at most 5 mV
     - 1.54 mV at tt, 2.95 mV at every corner
     - tt; ff_hot
     - extracted core
   * - Model against transistors, settling to 1 mV after a 50 mV step
     - at most 15 %
     - 10.1 %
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
     - 241 nA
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
     - 82.2 to 123.6 %
     - tt, samples 21 and 14
   * - Replica start-up after ``iqmon`` rises
     - at most 5 us
     - 0.53 us
     - ss_hot, set by the register
   * - ``gp - gn`` read back on the test bus
     - at most 5 mV
     - 2.94 mV
     - ss_cold, load to vss
   * - Recovery after power-down
     - at most 5 us
     - 1.09 us
     - ss_hot
   * - Overshoot of ``out`` when power-down ends
     - at most 250 mV
     - 120 mV
     - ff_hot
   * - Supply current with the replica off
     - at most 320 uA
     - 254 uA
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
     - 28 pF with 5 kOhm
   * - ``atest`` during the IQ test
     - held at 1.0 V by the tester
   * - Test-bus load
     - 100 pF parallel 10 MOhm on each line
   * - Test register clock
     - 50 MHz at most

The phase margin falls as the load capacitance grows, and it is lowest at ss_cold_low. ``make cload`` sweeps the ``loop`` bench over the load capacitance at every corner:

.. list-table::
   :header-rows: 1

   * - Corner
     - 20 pF
     - 24 pF
     - 28 pF
     - 30 pF
   * - tt
     - 68.2 deg
     - 64.4 deg
     - 61.2 deg
     - 59.7 deg
   * - ss_cold
     - 63.2 deg
     - 60.5 deg
     - 58.4 deg
     - 57.5 deg
   * - ss_hot
     - 74.8 deg
     - 71.2 deg
     - 68.0 deg
     - 66.5 deg
   * - ff_hot
     - 64.9 deg
     - 61.8 deg
     - 58.9 deg
     - 57.6 deg
   * - ss_cold_low
     - 57.6 deg
     - 53.9 deg
     - 50.9 deg
     - 49.5 deg

Keep the capacitance on ``out``, wiring and ADC sampling capacitor included, at or below 28 pF. With no capacitance the phase margin is 89 degrees at ss_cold_low (``signoff sim signoff/troughfree.toml loop --corner ss_cold_low --at cload=0p``).

Typical curves
--------------

The plots are made by ``doc/plot_datasheet.py`` from the same sign-off run's ``spec/values.csv`` and bench records (``make datasheet``), except where a caption names another run.

.. figure:: iq_temperature.png

   Output-stage quiescent current against temperature at tt, ss_cold and ff_hot. The points are the means of 30 mismatch samples and the bars reach the least and the greatest sample. The dashed lines are the 50 and 200 uA limits.

.. figure:: loop_gain.png

   Loop gain and phase with the loop broken at the inverting input, at every corner. The dashed line is the phase at which the margin is 50 degrees.

.. figure:: thd_spectrum.png

   Spectrum of ``out`` for a 0.4 Vpp, 100 kHz sine into 1 kOhm and 20 pF at ss_cold, the corner with the highest THD, with ``chclk`` held.

.. figure:: startup.png

   ``out`` and the vddo current after a supply ramp of 1 us, with ``in`` at 1.25 V and the load returned to 1.0 V, at every corner.

.. figure:: model_step.png

   50 mV input step at tt, transistors with the extracted core against the real-number model with its parameters from the same run. The grey band is the 1 mV settling band.

.. figure:: chop_offset.png

   Offset of each of 30 mismatch samples at tt, held in state A and state B and chopped (the mean over 8 whole chop periods). The grey band is the 100 uV that the chopped offset aims at.

.. figure:: chop_wave.png

   ``out`` and the ``in`` pin, each less the 1.0 V input, over three chop periods with ``chclk`` at 2 MHz, mismatch sample 1 at tt. The ``in`` pin's kicks at each phase change reach about 45 mV and are cut off at the plot's edge (``signoff sim signoff/troughfree.toml offset --corner tt --samples 1``, run after the sign-off run because the ``offset`` deck began to keep this record after it), with the divider's state below.

Real-number model
-----------------

``model/tfb_buffer_model.sv`` models the buffer for chip-level simulation in SystemVerilog with real-valued ports. The first stage integrates ``slew * tanh(wgbw * error / slew)``, so it has the loop's gain for small errors and the measured slew rate for large ones. A second pole follows it. The output is then limited by the measured source and sink currents into the load and by the output swing. The model also gives the supply current in each mode, the ``atest`` current and the test-bus voltages. Its offset follows the chop state: held in state A or B it is that state's offset, and while ``chclk`` runs (a rising edge within one and a half of its periods, with periods under 2.5 us) each state carries a common residual that moves the mean over whole periods to the chopped mean, so chip-level simulation sees both the ripple and the mean.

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

The parameters' defaults are those of the model bench at tt in the run named above. The model bench (``benches/model_bench.py``) runs the ``loop``, ``drive``, ``powerdown`` and ``offset`` decks and four decks of its own through the corner's models and netlists, writes ``model_params.svh`` in its run folder, and steps both the model and the transistors by 50 mV. For another corner run ``signoff sim signoff/troughfree.toml model --corner ss_cold`` and take the parameters from that run's ``model_params.svh``.

The model is a two-pole fit. It does not describe the slow doublet that the nulling resistors leave, the offset's spread, the spikes at each chop phase change, noise or the supply rejection. The second pole is taken where the loop phase reaches -135 degrees (18.9 MHz at tt, with a unity-gain frequency of 13.4 MHz).

Layout
------

The output stage with its floating control is drawn by ``layout/tfb_core.py`` and measures 184 by 90 um. The translinear pairs are common-centroid. Only the core is drawn, and the Miller capacitors, the replica, the bias, the first stage and the control are judged from their schematics.

.. figure:: tfb_core_layout.png

   The drawn core, made by ``doc/plot_layout.py`` from ``build/layout/tfb_core.gds``.

Limitations
-----------

The chopped mode does not meet six of the project's own rows, which stand in ``signoff/pending`` with the records of the attempts made on them: the chopped offset (138 to 396 uV at tt against 100 uV), the ripple (up to 12.9 mV against 6 mV), the excursion when ``chclk`` starts (7.49 mV at ff_hot against 6 mV), and the tracking error, start-up and THD with ``chclk`` running (109 mV, never settling and -54.69 dBc). The last three come mostly from the input chopper's kick on the ``in`` pin behind the bench's 1 kOhm source. With ``chclk`` held, every row of the specification is met.

With the supply off, the input chopper's PMOS wells sit at vdd, and their junctions pull the ``in`` pin toward vss through the source's own resistance.

The crossings (``make crossings``), the IQ spread over 300 samples (``make iq-spread``) and the load-capacitance sweep (``make cload``) were last run before the first stage was chopped. Their figures in the design notes belong to that design.
