Design review
=============

The plan was broken by reviewers who saw only the requirements and the plan, and the plan was corrected before the circuits were drawn. No limit was eased. A second reading of the plan against the specification added the cases SR-1 to SR-5, and a review of the changes after the first cut (the header, the replica and the register and layout rules) added DR-9 to DR-13. A review of the chopped first stage added DR-14 to DR-18, a review of the high-gain stage that replaced it added DR-19 to DR-23, and a review of the test-bus buffers that replaced the 20 kOhm bus resistors added DR-24 to DR-26. The devices that DR-14, DR-15 and DR-18 name (the feed sinks, CHD, CHM, CHS and the mirror headers) left with that stage, and their rows moved to their successors. Each finding below has its failing case, how bad it is, what was done, and the test or run that covers it.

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
     - ``iq`` row at all nine corner and temperature points; ``core_iq`` row on the extracted core alone in ``signoff/tfb_core.toml``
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
     - The first cut measured 6.4 uA at ff_hot and 125 C with the output at vss. The header MPH now cuts the output path (DR-9, DR-13).
     - ``powerdown`` stretch row at 125 C
   * - DR-7
     - After a wrong-key frame, a short frame can leave a valid key in the shift register and latch a mode.
     - medium
     - A saturating bit counter, loaded with 1 at the first edge with ``ten`` high, lets the mode latch only from exactly four bits with the key 10 (``rtl/tfb_testreg.sv``).
     - ``register_bench`` row: the ``register`` bench sends 0100 then 1, 0110 then 10, the six-bit frame 011010, three-, five- and twelve-bit frames and extra ``tck`` edges, and checks the register's and the model's pins after each; the planted fault ``testreg_three_bit_frame`` is caught by that row
   * - DR-8
     - Standard-threshold transmission gates on the test bus are in weak inversion at ss_cold and read ``gp - gn`` wrongly into a 100 pF tester line.
     - medium
     - The test-bus and atest switches use low-threshold devices. A block run of ``tfb_ctrl`` with stand-ins read ``gp - gn`` within 2.6 mV at ss_cold.
     - ``readback`` and ``readback_vss`` rows of the ``testmodes`` bench at every corner, with 100 pF parallel 10 MOhm on each bus line
   * - SR-1
     - The phase margin and IQ rows are judged on the schematic core, while the specification asks for extracted transistors. Layout parasitics could move IQ or the margin past a limit with every row green.
     - high
     - The core is drawn (``layout/tfb_core.py``), and ``signoff/troughfree.toml`` gives ``tfb_core`` its layout, so every bench of the buffer, the IQ row with its mismatch samples and the phase-margin row among them, simulates the extracted core. A missing or unreadable layout fails the run.
     - every row of ``signoff/troughfree.toml`` on the extracted core; ``core_iq`` row, DRC and LVS in ``signoff/tfb_core.toml``
   * - SR-2
     - With the 5 kOhm ladder to vss the output sources a DC current, so MNO, and the replica MNR that copied it, carry the idle current and not IQ. The first cut read 5.25 uA at ``atest`` against 8.16 uA (IQ/20) at ff_hot.
     - medium
     - MNR is removed. ``tfb_replica``, a whole 1/20 copy of the amplifier that follows ``in`` unloaded, feeds ``atest`` (DR-12). Its reading no longer depends on the load on ``out``.
     - ``atest_ratio`` and ``atest_ratio_vss`` rows of the ``testmodes`` bench, with 30 samples, load returned to 1.0 V and to vss
   * - SR-3
     - A start-up figure taken as the last exit from the bands passes a circuit that settles and then leaves its operating point for good.
     - medium
     - The settle time is the last time either quantity is outside its band, less the end of the ramp, floored at zero. A run outside either band at its end gives no value.
     - ``startup`` row; tests of the settle script, including a run that leaves its band for good
   * - SR-4
     - A tester that stops ``tck`` after the last bit of a frame never gives the register a clock edge with ``ten`` low, so the mode is not latched and the next frame is rejected.
     - medium
     - The register description now states that at least one rising ``tck`` edge with ``ten`` low must follow every frame and latches the mode, and that the first edge with ``ten`` high counts as bit one. The datasheet gives the rule to the tester.
     - ``register_bench`` row (one edge with ``ten`` low, then ``tck`` stopped, after every frame); ``testmodes_register`` run with the same frames
   * - SR-5
     - A power-down bench that returns the load to 1.0 V puts only half the supply across MPO, so a leaky part reads as meeting the stretch row.
     - medium
     - The ``powerdown`` bench returns its 5 kOhm load to vss, as the ADC ladder does.
     - ``powerdown`` stretch row
   * - DR-9
     - At ss_hot and 1.62 V with the output 0.3 V below vdd, MPO is in triode, so a header drop comes off both its VSG and its VSD and costs about 4 % of the source current for each 10 mV. The first cut's 4.17 mA would fall under 4 mA, and the strap that carries 4 mA is never simulated, because extraction is capacitance only.
     - high
     - MPH is a pfet_01v8 of 4000 um at L = 0.2 um, the shortest L that leaks under 0.1 nA per um at ff and 125 C. MPO and MP5 grew together by a fifth. The ``drive`` bench prints the header's drop, and the strap between MPH and MPO is bounded by hand from the drawn geometry in the design notes.
     - ``drive_source`` row at every corner on the extracted core; ``header_drop_mv`` printed by the ``drive`` bench; the strap bound in the design notes
   * - DR-10
     - After a frame the tester gives one ``tck`` edge with ``ten`` low and stops the clock. A mode register behind a second stage of output registers never updates ``pd``, and a bit counter cleared at the edge that shifts bit one refuses every valid frame.
     - high
     - The counter is loaded with 1 at the first edge with ``ten`` high, and ``pd``, ``iqmon`` and ``vgmon`` load directly from the decoded shift register at the latch edge.
     - ``register_bench`` row: every frame is followed by exactly one edge with ``ten`` low and then ``tck`` stops, and the outputs are checked 1 ns after that edge and again 1 us later; ``register_latch`` rows of the ``testmodes_register`` run, where the register in Icarus drives ``tfb_ctrl`` through kit buffers with ``tck`` stopped between frames
   * - DR-11
     - MP5 among MPO's fingers puts MP5 (body vdd) and MPO (body vddo) in one well, which extraction joins into one net, so LVS fails.
     - medium
     - MP5's body is vddo in the schematic and its source stays on vdd. MP5 and MPO share one n-well tied to vddo.
     - LVS of ``tfb_core``
   * - DR-12
     - A replica fed from the main stacks has its supply switch inside its translinear loop, and a 7 kOhm switch at 9 uA makes ``atest`` read 0.28 of IQ/20 at ss_cold. Parked while the main stacks stay live, its floating devices conduct rail to rail through the pulls.
     - medium
     - ``tfb_replica`` has its own stacks and a header at MPH's density, and shares only ``nbias`` and ``pbias``. Off, its mirrors, stacks and header are cut and its gates are parked as the main stage's are in power-down.
     - ``atest_ratio``, ``atest_ratio_vss`` and ``atest_start`` rows; ``supply_replica_off`` row; ``powerdown`` row
   * - DR-13
     - At ff_hot, 1.98 V and 125 C in power-down with the load to vss, MPF sits across the supply between the pulled gates and leaks about 0.7 uA, which a header alone does not cut.
     - medium
     - The gp pull returns to vddh behind the header, so gp and MPO's source collapse together. Leaving power-down, the header turns on slowly through a weak driver while the pull still holds gp to vddh, so MPO never sees gate drive from a collapsed gp.
     - ``powerdown`` row at 125 C; ``overshoot`` and ``overshoot_vss`` rows of the ``testmodes`` bench
   * - DR-14
     - At ff_hot with chclk running, one feed sink sits on gn (0.45 V) and its twin on dm (1.79 V). The 1.34 V difference has the same sign in both chop states, so chopping leaves the sinks' systematic difference, about 0.5 mV at the input.
     - high
     - Both feed sinks sit beneath cascodes that stay in place, one into gn and one into dm, and CHS swaps the sinks beneath them, so both sink drains sit at one voltage. gm1 is taken from the unity-gain frequency.
     - ``chop_sinks`` row on the first chopped stage; on the high-gain stage its successor ``chop_feed`` (PT and PT' averaged over whole chop periods, 30 samples, every corner)
   * - DR-15
     - With every chopper open during a 5 ns gap the floating pair loses its feed, gn rises about 40 mV and out dips about 5 mV at every phase change.
     - high
     - CHI breaks before make with a 2 to 5 ns gap. CHD, CHM and CHS make before break with under 1 ns of overlap, placed inside the CHI gap.
     - ``chop_gap_min``, ``chop_gap_max``, ``chop_overlap_min``, ``chop_overlap_max`` and ``chop_window`` rows of the ``offset`` bench, read at the switches with 30 samples at every corner; ``dip_mv`` printed and ``chop_ripple`` row of the ``offset`` bench (open); ``follow_chopped`` and ``startup_chopped`` rows (met on the high-gain stage, where CHO, CHN and CHT take the place of CHD, CHM and CHS)
   * - DR-16
     - 500 Ohm of CHI with 1.5 pF of pair gate costs about 4 degrees at ss_cold_low and leaves about 53.5 degrees before the first stage is drawn.
     - high
     - The pair shrank to 96 um and CHI to 48 um of PMOS and 8 um of NMOS. The four choppers together take 2.45 degrees at ss_cold_low, measured against the same netlist with every switch shorted.
     - ``pm`` and ``pm_state_b`` rows at every corner; ``thd`` and ``thd_chopped`` rows (both met on the high-gain stage, with CHI at 12 um); the crossings run of the high-gain stage in the design notes
   * - DR-17
     - The divider toggles on rising edges only and the benches ramp the supply with pd low, so held high and held low give the same state, the offset bench reads one state twice and the model gets no chopped part.
     - medium
     - The divider is held in reset while pd is high and starts in state A. State A is read after a pd pulse with chclk low and state B after exactly one rising edge.
     - ``chop_state_a`` and ``chop_state_b`` rows of the ``offset`` bench (30 samples, every corner); ``chop_range_states`` row
   * - DR-18
     - At fs, 1.98 V, 125 C in power-down the mirror's output device leaks into the collapsed gp, about 1.38 uA with the wider mirror, and static drivers at L = 0.15 um add about 176 nA per um.
     - low
     - The mirror's supply is cut in power-down by two standard-threshold headers, one gated by each phase, because the low-threshold CHM switches alone leak about 4 uA there. Every logic device of ``tfb_chopclk`` uses L of 0.2 um or more.
     - ``powerdown`` row and ``powerdown_chopped`` row at 125 C; the ``powerdown`` bench at the fs, 1.98 V, 125 C crossings in the crossings run of the high-gain stage, whose mirror headers are gone
   * - DR-19
     - ff_hot, 1.0 V in, chclk running, 30 samples. With the PMOS mirror outputs at 0.15 V and the NMOS mirror at 0.12 V beneath their cascodes, PO sits in triode and NM near it, the cascodes' own threshold mismatch reaches the input as about 160 uV of sigma with one sign in both states, and the cascodes' output conductance holds the stage to about 50 dB.
     - high
     - PO and NM sit at VDsat + 4 UT. The cascode bias (``XRPB`` with ``XPB``, ``XRNB`` with ``XNB``) runs each bias device at its cascode's density, so PO keeps the 0.3 V across ``XRPB`` and NM the 0.27 V across ``XRNB``. PO is at L = 1 um and PC and NC at L = 2 um, because at L = 0.5 um their output conductance (about 0.6 uS on the node pair) held the loop near 70 dB at ff_hot, and because the threshold spread of PC and NC, which no chopper encloses, halves at four times the area.
     - ``dc_gain`` and ``dc_gain_typical`` rows of the ``loop`` bench; ``chop_offset`` row with 30 samples at every corner (open at ff_hot)
   * - DR-20
     - ff_hot, 0.8 and 1.25 V in. PT has only 0.19 V, so its gds is at least (I / UT) e^(-VSD / UT), 1.2 uS at 10 uA whatever its size, and the loop falls to about 72 dB.
     - high
     - The feed into gp is 4.2 uA from a pfet_01v8 at L = 4 um, and MPF and MNF are 40 um each, so the floating pair keeps the density that set IQ before. The loop's DC gain is least at ff_hot.
     - ``dc_gain`` row at every corner; ``chop_mean_0v8`` and ``chop_mean_1v25`` rows at every corner
   * - DR-21
     - tt and ff_hot, 0.8, 1.0 and 1.25 V in, chclk running. dp - gp equals dn - gn and has one sign in both states, PT's gds turns it into a feed difference, and CHT's make-before-break pumps charge between gp and dp at every change.
     - medium
     - The offset bench prints gp - dp and the feeds' difference over whole periods. The chopped mean was read at 0.5, 2 and 4 MHz with the stage as first built, which showed a switching term of about 140 uV at 2 MHz at ff_hot, almost all of it CHT's channel charge. CHT is now a standard-threshold pfet of 1 um by 0.15 um, and CHI is 12 um a switch. gp - dp stays outside its 3 mV budget and is listed open. The servo of the replica's gate was not built.
     - ``chop_feed`` row with 30 samples at every corner; ``gp_dp_mv`` printed by the ``offset`` bench; the mean at three clock rates in the design notes
   * - DR-22
     - ``make layout`` with the header redrawn as 40 fingers of 100 um: the core script stopped on any diffusion more than 14.5 um from a tap in the vertical direction only.
     - medium
     - The header stands in its own ring beside MPO's band, with the fingers running vertically and the ring's sides within reach. The script's check now finds the farthest point of every diffusion from the nearest tap contact of the right type in any direction and stops above 14.5 um (10.76 um in MPH). The extracted core carries 145 devices in place of 305. The transient decks except the register-driven test-mode deck use KLU, the clock bench's largest step is 300 ps, and the clocked benches read 4 whole chop periods. CI took 23 min 15 s on 8 cores on a fresh clone of commit 5b7439b.
     - ``make layout``, DRC and LVS in the core's configuration; the run time that ``.ci/run`` prints
   * - DR-23
     - ss_cold_low and ff_hot, both held states. The signal enters gn and reaches gp, with MPO's 2.5 pF, only through the floating pair, whose pole falls near the unity-gain frequency.
     - high
     - A 2 pF MIM capacitor (``XCG``) from gn to gp in ``tfb_comp`` carries the signal to gp above that pole.
     - ``pm`` and ``pm_state_b`` rows at every corner; the phase margin at the crossings in the design notes, which misses 50 degrees at six crossings with the passives high (open)
   * - DR-24
     - fs, 125 C at 1.98 and 1.62 V, gate-monitor mode. The gn buffer's mirror diode sat at gn's level, so its PMOS pair had only its own VSG minus that, 0.09 to 0.12 V, and ran in triode. The read-back read 5.93 and 5.34 mV against 5 mV, while the locked corners passed.
     - high
     - The gn buffer's pair ties its well to vdd, so body effect lifts its VSG, and keeps 0.30 V or more at every crossing. Both pairs and mirrors are at L = 4 um or more, which raises the buffers' loop gain. The read-back at fs, 1.98 V, 125 C is 0.72 mV.
     - ``readback`` and ``readback_vss`` rows at every corner; the ``testmodes`` bench at the fs, sf, ff and ss crossings in the design notes
   * - DR-25
     - tt, 24 mismatch draws of the first buffers. The read-back sigma was 1.56 mV (4.7 mV at 3 sigma) against 5 mV, and the rows held the nominal run only.
     - medium
     - The buffers' gate area went from about 860 to 6,100 um2. The read-back rows carry 30 samples at tt, which the ``testmodes`` bench already runs for its atest rows.
     - ``readback`` and ``readback_vss`` rows with 30 samples at tt
   * - DR-26
     - The plan connects gp and gn to the bus through 20 kOhm, and the pin tables say so, while the buffers drive the bus actively and draw about 16 uA in the gate-monitor mode.
     - low
     - The pin tables of the README and the datasheet, and the design notes, describe the buffers. The gate-monitor supply current is in the datasheet and in the model's parameters.
     - ``model`` bench, whose ``model_modes`` deck reads the gate-monitor supply current and bus voltages
   * - DR-27
     - A falling 50 mV step rings longer than a rising one, which the two-pole model missed by 25.8 % at tt.
     - medium
     - The model carries IQ's slow mode and takes the loop along IQ.
     - ``model_settle`` rows, both directions
