Design review
=============

The plan was broken by reviewers who saw only the requirements and the plan, and the plan was corrected before the circuits were drawn. No limit was eased. A second reading of the plan against the specification added the cases SR-1 to SR-5. Each finding below has its failing case, how bad it is, what was done, and the test or run that covers it. Where the covering part is not built yet, the finding says so and `signoff/pending` lists it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - At ss_cold and 1.62 V the body effect of MP6 pulls the bottom of the PMOS stack down to about 0.16 V, and its current sink leaves saturation for a 2.3 sigma sample.
     - high
     - MP6 and MPF sit in their own source-tied wells, which removes the body effect from the pair and keeps their source-to-body voltages equal. The stack bottom is now 0.28 V at ss_cold against 0.1 V needed by the sink.
     - ``iq`` row at ss_cold with 30 samples, and ``stack_bottom_v`` printed by the ``quiescent`` bench
   * - DR-2
     - At ff_hot and 1.98 V the loop matches gate voltages but not drain voltages, and drain-induced barrier lowering at L = 0.35 um makes IQ drift by about 3 to 1 over the corners.
     - high
     - L is chosen per matched pair. MP6, MPF, MN8 and MNF use L = 1 um at 0.05 uA per square. MPO and MP5 use L = 0.75 um (L = 0.5 um gave 98 to 169 uA on the core bench, L = 0.75 um gives 99 to 150 uA). MNO and MN7 share L = 0.5 um.
     - ``iq`` row at all nine corner and temperature points; ``core_iq`` row on the core alone (layout not drawn yet)
   * - DR-3
     - With the input and the load both at 1.0 V a dead output stage still follows, and a settle time searched after the ramp voids a healthy slow ramp.
     - high
     - The ``startup`` bench puts the input at 1.25 V with the load returned to 1.0 V, and judges the vddo current against a fixed 100 to 250 uA band. SR-3 changed the settle definition again.
     - ``startup`` row at four ramps; tests of the settle script on the cases settled before the ramp ends, settling late and never settling
   * - DR-4
     - The plan took the output-stage gm at its weak-inversion ceiling, so the output pole and the loop gain at 100 kHz were too optimistic, and THD lands near -52 to -55 dBc.
     - medium
     - The output stage alone was measured open loop (``core_distortion`` bench, about -10 dBc at 200 uA peak). The levers used were first-stage gain at ``gp``, the first-stage current and the centre of IQ, with the nulling resistors for phase margin.
     - ``thd`` and ``pm`` rows at every corner; the ``thd`` bench also prints the least current in each output device
   * - DR-5
     - A mirror load at a very low current density has a diode VSD far from VSG of MPO at ff_hot, and the imbalance costs about 4.4 mV of input offset.
     - medium
     - The mirror load runs at the current density of MPO.
     - ``follow`` row at every corner; ``offset_mv`` printed by the ``quiescent`` bench
   * - DR-6
     - At ff_hot in power-down MPO leaks an estimated 2.5 to 30 uA against the stretch row of 1 uA.
     - medium
     - The first cut measures it (6.4 uA at ff_hot and 125 C with the output at vss). The vddo header is decided when the corners close.
     - ``powerdown`` stretch row; listed in ``signoff/pending``
   * - DR-7
     - After a wrong-key frame, a short frame can leave a valid key in the shift register and latch a mode.
     - medium
     - A saturating bit counter, cleared when ``ten`` rises, lets the mode latch only from exactly four bits with the key 10.
     - not built yet: the register, its bench and the planted logic fault are in ``signoff/pending``
   * - DR-8
     - Standard-threshold transmission gates on the test bus are in weak inversion at ss_cold and read ``gp - gn`` wrongly into a 100 pF tester line.
     - medium
     - The test-bus and atest switches use low-threshold devices. A block run of ``tfb_ctrl`` with stand-ins read ``gp - gn`` within 2.6 mV at ss_cold.
     - not built yet: the ``testmodes`` bench is in ``signoff/pending``
   * - SR-1
     - The phase margin and IQ rows are judged on the schematic core, while the specification asks for extracted transistors. Layout parasitics could move IQ or the margin past a limit with every row green.
     - high
     - Once the core is drawn, the ``loop`` and ``quiescent`` benches must run its extracted netlist with mismatch on, and fail when it is missing.
     - not built yet: ``extracted_rows`` and ``layout`` in ``signoff/pending``
   * - SR-2
     - With the 5 kOhm ladder to vss the output sources a DC current, so MNO, and the replica MNR that copies it, carry the idle current and not IQ. The tester then reads IQ at a third to a half of its value.
     - medium
     - Not fixed yet. A run at ff_hot with ``iqmon`` high and the load to vss gave 5.25 uA at ``atest`` against 8.16 uA (IQ/20) with the load at 1.0 V, so the case holds. The replica must take its gate from a copy of the class-AB control that carries no load, which changes the architecture and needs its own review first.
     - still open: ``iq_replica_load`` in ``signoff/pending``; the ``testmodes`` bench must also run with 5 kOhm from ``out`` to vss
   * - SR-3
     - A start-up figure taken as the last exit from the bands passes a circuit that settles and then leaves its operating point for good.
     - medium
     - The settle time is the last time either quantity is outside its band, less the end of the ramp, floored at zero. A run outside either band at its end gives no value.
     - ``startup`` row; tests of the settle script, including a run that leaves its band for good
   * - SR-4
     - A tester that stops ``tck`` after the last bit of a frame never gives the register a clock edge with ``ten`` low, so the mode is not latched and the next frame is rejected.
     - medium
     - The register description now states that at least one rising ``tck`` edge with ``ten`` low must follow every frame and latches the mode, and that the first edge with ``ten`` high counts as bit one.
     - not built yet: ``register`` in ``signoff/pending`` carries the rule and the test with ``tck`` stopped between frames
   * - SR-5
     - A power-down bench that returns the load to 1.0 V puts only half the supply across MPO, so a leaky part reads as meeting the stretch row.
     - medium
     - The ``powerdown`` bench returns its 5 kOhm load to vss, as the ADC ladder does.
     - ``powerdown`` stretch row
