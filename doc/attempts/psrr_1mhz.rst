Supply rejection at 1 MHz
=========================

The row ``psrr_1mhz`` asks for at least 36.3 dB of rejection of 1 MHz ripple on vdd and vddo together. Before these attempts the ``psrr`` bench read 23.6 to 28.6 dB over the five corners. Driven one pin at a time, vddo alone gave 27.5 dB and vdd alone 39.7 dB at tt. The attempts below work on ``tfb_comp`` and the wiring of ``tfb_amp`` only, because the first stage was being redesigned for chopping at the same time and the core is drawn and extracted. They were made on the unchopped first stage, and the kept change was then measured again on the chopped one (see the design notes).

Every figure comes from ``signoff sim`` on ``signoff/troughfree.toml`` with the extracted core and the other blocks as schematics, one bench at one corner:

.. code-block:: sh

   signoff sim signoff/troughfree.toml psrr --corner CORNER -j 2 --out build/attN_psrr_CORNER
   signoff sim signoff/troughfree.toml loop --corner CORNER -j 2 --out build/attN_loop_CORNER
   signoff sim signoff/troughfree.toml thd --corner ss_hot -j 2 --out build/attN_thd_ss_hot

Here ``N`` is 0 for the starting design and the attempt's number otherwise. The phase-margin row needs 50 degrees with a design target of 55, and the THD row needs -55 dBc with a target of -58.

.. list-table:: Starting design
   :header-rows: 1

   * - Corner
     - PSRR at 1 MHz (dB)
     - Phase margin (deg)
     - Unity-gain frequency (MHz)
     - THD (dBc)
   * - tt
     - 26.4
     -
     -
     -
   * - ss_cold
     - 26.8
     -
     -
     -
   * - ss_hot
     - 23.6
     -
     -
     - -57.6
   * - ff_hot
     - 25.4
     - 64.9
     - 7.84
     -
   * - ss_cold_low
     - 28.6
     - 57.6
     - 11.94
     -

Attempt 1: capacitor from vddh to gp
------------------------------------

Reason
   The Miller capacitors hold ``gp`` to ``out`` at 1 MHz, so ripple on MPO's source (``vddh``) would appear as VSG of MPO. The injected current is referred to ``out`` by gm of MPO over the whole gm2 and by f over the unity-gain frequency, about 0.5 x 1/12, or -27.6 dB at tt, which matches the vddo-alone figure. A capacitor from ``vddh`` to ``gp`` equal to the gp Miller capacitor (2.75 pF) should make ``gp`` follow ``vddh`` by roughly half and gain about 6 dB on the vddo path. It adds 2.75 pF to the gate node, so some phase margin was expected to go.

Change
   ``tfb_comp`` gets the port ``vddh`` and ``XCS vddh gp`` (cap_mim_m3_1, W = L = 37 um), and ``Xcomp`` in ``tfb_amp`` connects ``vddh``.

.. list-table:: Attempt 1
   :header-rows: 1

   * - Corner
     - PSRR at 1 MHz (dB)
     - Phase margin (deg)
     - Unity-gain frequency (MHz)
     - THD (dBc)
   * - tt
     - 26.5
     -
     -
     -
   * - ss_cold
     - 26.9
     -
     -
     -
   * - ss_hot
     - 23.6
     -
     -
     - -55.4
   * - ff_hot
     - 25.5
     - 53.7
     - 6.65
     -
   * - ss_cold_low
     - 28.7
     - 46.3
     - 9.50
     -

Verdict
   Failed. The rejection did not move, and the phase margin fell below the row's 50 degrees at ss_cold_low. A scratch copy of the deck that drives one pin at a time showed why the pins trade against each other: vddo alone rose to 34.7 dB and vdd alone fell to 30.2 dB. With both pins driven, ``gp`` already follows the supply (0.993 of the ripple at 1 MHz, 0.9 degrees behind, at tt), because MPF's gate sits on the PMOS stack from vdd and MPF holds ``gp`` one VSG above it. A capacitor between two nodes that move together carries no current. ``gn`` moves by only 0.03 of the ripple.

Attempt 2: ripple-cancel capacitor from vddh to gn
--------------------------------------------------

Reason
   Since ``gp`` follows the supply, the gp Miller capacitor carries the whole ripple across it. Its current, 2 pi x 1 MHz x 2.75 pF = 17 uA per volt, flows out of the gate pair, and the loop reads it as an input error of that current over gm1. With gm1 = 2 pi x 12 MHz x 5.5 pF = 415 uS this is 0.042, or -27.6 dB, which matches the bench. Removing the gp Miller capacitor in a scratch run gave 44.0 dB at tt and 41.9 dB at ss_hot but only 7.6 degrees of margin, which confirms the path. Instead, the same current is put back into ``gn``, which is quiet, through a capacitor from ``vddh`` equal to the gp Miller capacitor. Both are MIM capacitors, so the cancellation holds with the passives high or low. The new capacitor loads ``gn`` with 2.75 pF to an AC ground, and a few degrees of margin were expected to go.

Change
   ``tfb_comp`` gets the port ``vddh`` and ``XCX vddh gn`` (cap_mim_m3_1, W = L = 37 um, equal to ``XCP``), and ``Xcomp`` in ``tfb_amp`` connects ``vddh``. The nulling resistors are unchanged.

.. list-table:: Attempt 2
   :header-rows: 1

   * - Corner
     - PSRR at 1 MHz (dB)
     - Phase margin (deg)
     - Unity-gain frequency (MHz)
     - THD (dBc)
   * - tt
     - 48.4
     -
     -
     -
   * - ss_cold
     - 48.8
     -
     -
     -
   * - ss_hot
     - 45.5
     -
     -
     - -56.5
   * - ff_hot
     - 50.6
     - 66.1
     - 8.58
     -
   * - ss_cold_low
     - 48.3
     - 53.4
     - 12.93
     -

Verdict
   The row is met at every corner with at least 9.2 dB to spare, and the rejection at 100 kHz rose from 43.0 to 46.8 dB to 51.4 to 53.4 dB. The phase margin meets its row but not the 55-degree design target at ss_cold_low, where the unity-gain frequency rose from 11.9 to 12.9 MHz. THD meets its row and is 1.1 dB worse than before.

Attempt 3: ripple-cancel capacitor with a shorter gn nulling resistor
---------------------------------------------------------------------

Reason
   In attempt 2 the crossover moved up by 1 MHz, towards the second pole near 15 MHz. Shortening the gn nulling resistor from about 6 kOhm to about 4.5 kOhm moves its zero from about 9.6 MHz to about 12.9 MHz with 2.75 pF, which lowers the loop gain just above 10 MHz and brings the crossover back down. A larger resistor goes the wrong way, as it did when the Miller capacitors were last sized. The rejection depends only on the two equal capacitors, so it should not change.

Change
   Attempt 2, with ``XRN`` at L = 18 um instead of 24 um (W = 1.41 um).

.. list-table:: Attempt 3
   :header-rows: 1

   * - Corner
     - PSRR at 1 MHz (dB)
     - Phase margin (deg)
     - Unity-gain frequency (MHz)
     - THD (dBc)
   * - tt
     - 48.6
     - 66.1
     - 11.20
     -
   * - ss_cold
     - 49.1
     - 56.3
     - 14.83
     -
   * - ss_hot
     - 45.8
     - 73.4
     - 8.43
     - -56.5
   * - ff_hot
     - 50.9
     - 65.9
     - 8.18
     -
   * - ss_cold_low
     - 48.3
     - 55.4
     - 12.25
     -

The sizes were picked from these runs at the two binding points, each with the attempt 2 netlist and one change:

.. list-table:: Sizes tried before attempt 3
   :header-rows: 1

   * - Change from attempt 2
     - Phase margin at ss_cold_low (deg)
     - THD at ss_hot (dBc)
   * - ``XRN`` at L = 18 um (kept)
     - 55.4
     - -56.5
   * - ``XCN`` at W = L = 42 um
     - 56.6
     - -55.9
   * - 6 kOhm in series with ``XCX``
     - 54.0
     - -56.6
   * - ``XCX`` to ``cnz`` instead of ``gn``
     - 46.8
     - -56.7

Verdict
   Kept. The row is met at every corner with at least 9.5 dB to spare, and the phase margin is 55.4 to 73.4 degrees over the five corners, inside the design target. THD at ss_hot is -56.5 dBc, which meets its row but stays 1.5 dB short of the -58 dBc target (the starting design was 0.4 dB short). The planted fault that returns the gp Miller capacitor to vss still fails the phase-margin row (32.4 degrees at ss_cold_low) once its patch carries the new port list.

The other benches that the new capacitor can reach were run once with attempt 3, each at one corner with the same form of command:

.. list-table:: Other rows with attempt 3
   :header-rows: 1

   * - Bench and corner
     - Starting design
     - Attempt 3
     - Limit
   * - ``noise`` at tt, output noise
     - 57.4 uVrms
     - 53.3 uVrms
     - 44 uVrms (pending)
   * - ``follow`` at ff_hot
     - 1.87 mV
     - 1.87 mV
     - 5 mV
   * - ``powerdown`` at ff_hot
     - 258 nA
     - 294 nA
     - 1000 nA (stretch)
   * - ``startup`` at ss_cold, 1 us ramp
     - 0.43 us
     - 0.41 us
     - 20 us
   * - ``testmodes`` at ss_cold, no mismatch samples, recovery and overshoot
     -
     - 0.83 us, 79 mV
     - 5 us, 250 mV

The power-down current on vddo rose from 10 nA to 39 nA. The bench averages from 18 to 20 us, and ``XCX`` adds 2.75 pF to ``vddh`` behind the header, which may still be settling then. A longer run was not made to check this. The testmodes run used ``--samples 0``, so it carries no mismatch.
