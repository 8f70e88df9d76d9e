Chopped ripple
==============

The row ``chop_ripple`` asks that out stays within 6 mV peak to peak over the same 8 chop periods of the ``offset`` bench as the row ``chop_offset``, with 30 mismatch samples, at every corner. Before these attempts it read 8.2 mV at tt without mismatch, of which 6.9 mV was a spike at each phase change (out rises about 6.4 mV for about 20 ns).

Without mismatch the two held states give the same output, so the whole ripple is the disturbance at the phase changes. A transient of the starting design at tt shows what happens in the CHI gap. Both pair gates float, take the gate charge of the input chopper, and rise by about 125 mV together, and the tail follows. The charge for the tail's capacitance comes out of the pair, so both drains lose current at once. The diode side of the mirror follows this only after the mirror's pole of about 13 ns, so gp takes the difference, and MPO moves out. The pfets of the input chopper hold 14 times the gate area of its nfets (16.8 against 1.2 um2 each), so the charge that their rising gates push into the pair's gates is left almost uncancelled. The 44 mV between dm and gp adds the charge of every capacitance that the drain, mirror and sink choppers carry between the two nodes.

Every figure marked ``signoff`` comes from one bench at one corner without mismatch:

.. code-block:: sh

   signoff sim signoff/troughfree.toml offset --corner CORNER --samples 0 -j 2 --out build/sim_TAG_CORNER

Figures marked ``deck`` come from ngspice run on the whole deck that ``signoff sim`` wrote for the ``offset`` bench at that corner, with only the subcircuit ``tfb_input`` replaced, so they print the same figures as the bench.

.. list-table:: Starting design (signoff)
   :header-rows: 1

   * - Corner
     - Ripple (mV)
     - Excursion at a phase change (mV)
   * - tt
     - 8.17
     - 6.86
   * - ss_cold
     - 3.58
     - 2.77
   * - ss_hot
     - 6.45
     - 5.44
   * - ff_hot
     - 7.93
     - 7.57
   * - ss_cold_low
     - 2.55
     - 2.15

Attempt 1: dm brought to gp's voltage
-------------------------------------

Reason
   The make-before-break overlap shorts dm and gp for under a nanosecond, and every swap carries the drain capacitances of the pair, the mirror and the sinks from one node to the other. Both charges scale with the 44 mV between the nodes, so a level shift that brings dm to gp should shrink that part of the spike.

Change
   The level shift ``XRS`` of 4.5 kOhm between dm and the mirror's gates, as in the record of the ``chop_offset`` row, attempt 1.

.. list-table:: Attempt 1 (signoff)
   :header-rows: 1

   * - Corner
     - Ripple (mV)
     - Excursion at a phase change (mV)
   * - tt
     - 6.13
     - 4.42
   * - ss_cold
     - 1.88
     - 1.13
   * - ss_hot
     - 7.95
     - 5.13
   * - ff_hot
     - 9.96
     - 5.63
   * - ss_cold_low
     - 1.10
     - 0.77

Verdict
   Failed. The node difference accounts for about 2.4 mV of the spike at tt and most of it at the cold corners, but ss_hot and ff_hot got worse. There dm now sits 12.6 and 5.4 mV above gp, and the ripple includes a slow swing after each phase change as well as the spike. The rest of the spike at tt comes from the input chopper's charge.

Attempt 2: charge balance in the input chopper
----------------------------------------------

Reason
   When ia falls, iab rises, so the nfet of each input switch takes charge out of the pair's gate while its pfet pushes charge in. The charge of each goes with its gate area. Widening the nfets cancels more of the pfets' charge, and it also lowers the switch resistance at the low end of the input range. Equal areas would need W = 112 um, which loads ia with about 300 fF.

Change
   On top of attempt 1, the four nfets of CHI go from W = 8 um (nf = 2) to W = 48 um (nf = 6) at L = 0.15 um.

.. list-table:: Attempt 2 and its sizes
   :header-rows: 1

   * - Variant and corner
     - Ripple (mV)
     - Excursion at a phase change (mV)
     - Chopped mean (uV)
   * - W = 48 um, tt (deck)
     - 3.08
     - 2.68
     - -87.7
   * - W = 48 um, ss_hot (deck)
     - 4.56
     - 3.87
     - -488
   * - W = 48 um, ff_hot (deck)
     - 6.18
     - 5.50
     - -502
   * - W = 112 um, tt (deck)
     - 8.32
     - 5.42
     - -9.5

Verdict
   Kept. W = 48 um halves the ripple at tt and takes 3.4 mV off ss_hot. W = 112 um, with equal gate areas, overshoots and the spike returns with the other sign, because the nfet's channel charge splits differently between the gate and in or out. ff_hot stays just over the row.

Attempt 3: shorter mirror
-------------------------

Reason
   The mirror's diode node follows a change of the pair's current after gm3 / C at dm. M3 and M4 at L = 1 um (W = 180 um) have about a quarter of the gate area of L = 2 um, which moves that pole up and should shorten the spike. The same change reduces the level shift that the offset needs (the record of the ``chop_offset`` row, attempt 3).

Change
   M3 and M4 at L = 1 um, W = 180 um, ``XRS`` at about 2.8 kOhm, and the input chopper's nfets of attempt 2. A run with those nfets at W = 64 um was added.

.. list-table:: Attempt 3
   :header-rows: 1

   * - Variant and corner
     - Ripple (mV)
     - Excursion at a phase change (mV)
   * - nfets at 48 um, tt (signoff)
     - 4.16
     - 3.51
   * - nfets at 48 um, ss_cold (signoff)
     - 4.70
     - 2.48
   * - nfets at 48 um, ss_hot (signoff)
     - 5.07
     - 4.25
   * - nfets at 48 um, ff_hot (signoff)
     - 7.42
     - 6.69
   * - nfets at 48 um, ss_cold_low (signoff)
     - 4.13
     - 2.24
   * - nfets at 64 um, tt (deck)
     - 3.20
     - 2.71
   * - nfets at 64 um, ff_hot (deck)
     - 6.31
     - 5.94

Verdict
   Failed and not kept. The spike did not shorten, and the ripple rose at every corner but ss_hot against attempt 2. The shorter mirror also lowers the first stage's gain, and THD at ss_hot read -54.4 dBc against the locked -55 dBc (``signoff sim signoff/troughfree.toml thd --corner ss_hot --samples 0 -j 2 --out build/k_thd_ss_hot``). The wider nfets at 64 um help at tt and ff_hot, and they were not run with the kept mirror.

Kept design
-----------

The design that stays is attempt 2, the level shift of 4.5 kOhm with the input chopper's nfets at W = 48 um. Its figures with the locked rows are in the record of the ``chop_offset`` row. The ripple meets the row without mismatch at every corner but ff_hot.

.. list-table:: Kept design (signoff)
   :header-rows: 1

   * - Corner
     - Ripple (mV)
     - Excursion at a phase change (mV)
   * - tt
     - 3.08
     - 2.68
   * - ss_cold
     - 4.52
     - 2.58
   * - ss_hot
     - 4.56
     - 3.87
   * - ff_hot
     - 6.18
     - 5.50
   * - ss_cold_low
     - 4.24
     - 2.62

The wider nfets raise the ripple at ss_cold and ss_cold_low from about 1 to 2 mV (attempt 1) to about 4.5 mV, so their charge now outweighs the pfets' there while it still falls short at ff_hot. A balance that holds at every corner needs both kinds of switch to carry charge that tracks, for example nfets and pfets of one threshold flavour with the same gate area. No other phase timing was found to be needed, and ``tfb_chopclk`` was not changed. No run with mismatch samples was made, at any corner. Mismatch is expected to add about 2.4 mV over 30 samples, for which ff_hot has no room left and the other corners have 1.4 to 2.9 mV.
