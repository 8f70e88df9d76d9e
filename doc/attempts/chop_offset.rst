Chopped offset
==============

The row ``chop_offset`` asks that the mean of out - in over 8 whole chop periods of the ``offset`` bench (chclk at 2 MHz, in at 1.0 V through 1 kOhm, 5 kOhm and 20 pF to 1.0 V) lies within -100 to +100 uV, with 30 mismatch samples, at every corner. Before these attempts it read 1046 uV at tt without mismatch.

At balance in state A at tt, gp sits at 1.322 V and the mirror's diode node dm at 1.278 V. The mirror (M3, M4 at L = 2 um, 30 uA each) needs 0.519 V of VSG, while MPO needs 0.478 V at its quiescent current. The 44 mV belongs to the nodes, not to the devices, so chopping leaves it. It reaches the input through the first stage's gain at gp, gm1 / (gds of the pair + gds of the mirror) = 453 uS / (5.0 + 3.7) uS, about 52 at tt. That is 0.84 mV, and both held states read +0.822 mV. The switching of the choppers adds about +224 uV more to the chopped mean.

Every figure marked ``signoff`` comes from one bench at one corner without mismatch:

.. code-block:: sh

   signoff sim signoff/troughfree.toml offset --corner CORNER --samples 0 -j 2 --out build/sim_TAG_CORNER

Figures marked ``op`` come from an operating point of the same circuit (buffer in unity gain, in at 1.0 V through 1 kOhm, the bench's load, the divider pulled into state A through 1 kOhm), run with ngspice on the corner header that ``signoff sim`` writes. They give the held offset of state A and the node voltages, and they agree with the bench's held figures to within 15 uV.

.. list-table:: Starting design (signoff)
   :header-rows: 1

   * - Corner
     - Chopped mean (uV)
     - Held A and B (uV)
     - gp - dm (mV, op)
   * - tt
     - 1046
     - 822
     - 44.2
   * - ss_cold
     - 1248
     - 1172
     - 51.0
   * - ss_hot
     - 1058
     - 812
     - 38.8
   * - ff_hot
     - 1705
     - 1353
     - 33.5
   * - ss_cold_low
     - 1237
     - 1172
     - 51.0

Attempt 1: level shift in the mirror's diode
--------------------------------------------

Reason
   The twin feed sink draws a fixed 10 uA out of dm. If that current flows through a resistor from dm to the mirror's gates, dm sits 10 uA x R above the gate voltage while the mirror's transfer is unchanged, because the current in the resistor does not change with the signal. With 4.5 kOhm, dm rises by the 44 mV that separates it from gp at tt. The poly resistor does not track a VSG difference, so the corners had to show how far it is off.

Change
   The gates of M3 and M4 move to a new node dg. ``XRS dm dg`` (res_high_po, W = 1.41 um, L = 18 um, about 4.5 kOhm) is placed between dm and dg, and the drain of the cascode MCD moves from dm to dg.

.. list-table:: Attempt 1 (signoff, gp - dm from op)
   :header-rows: 1

   * - Corner
     - Chopped mean (uV)
     - Held A and B (uV)
     - gp - dm (mV)
   * - tt
     - -99.7
     - 12.5
     - 1.5
   * - ss_cold
     - 71.4
     - 91.0
     - 4.7
   * - ss_hot
     - -453
     - -296
     - -12.6
   * - ff_hot
     - -452
     - -286
     - -5.4
   * - ss_cold_low
     - 350
     - 350
     - 16.2

Verdict
   Failed, but better than the starting design at every corner. The held offset at tt drops from 822 to 12.5 uV. The difference that the resistor must supply falls from 51 mV at -40 C to 39 mV at 125 C, while the resistor rises with temperature and moves about 15 % between the high and low passive corners. ss_hot and ss_cold_low are left 12.6 and 16.2 mV off. The switching term changed sign from +224 to -112 uV at tt.

Attempt 2: VSG difference from two transistors
----------------------------------------------

Reason
   A shift made of devices like those it must match could track by construction. The 10 uA chain from dm through a pfet of the mirror's kind (L = 2 um, at the mirror's density, gate on k, drain on dg) and a diode-connected pfet of MPO's kind (L = 0.75 um, two MP5 units at MP5's density, source on dg, gate and drain on k) into MCD gives dm - dg = VSG of the L = 2 device less VSG of the L = 0.75 device. Each device has its well tied to its source.

Change
   ``XRS`` is replaced by ``XMLS dg k dm dm`` (pfet_01v8_lvt, L = 2 um, W = 112 um) and ``XMLX k k dg dg`` (pfet_01v8_lvt, L = 0.75 um, W = 60 um), and MCD's drain moves to k.

.. list-table:: Attempt 2 (op, held state A)
   :header-rows: 1

   * - Corner
     - Held A (uV)
     - gp - dm (mV)
   * - tt
     - -588
     - -30.3
   * - ss_cold
     - -266
     - -16.8
   * - ss_hot
     - -854
     - -37.6
   * - ff_hot
     - -3084
     - -45.3
   * - ss_cold_low
     - -266
     - -16.8

Verdict
   Failed and not kept. The chain gives 68 to 79 mV and rises with temperature, while the node difference it must cancel falls. The series pfet sits in triode with about 70 mV across it, and MPO's own VSD of 0.8 V against 0.45 V on the diode moves its VSG in a way that the diode does not copy. The temperature dependence of the needed shift therefore does not come from the two threshold voltages. At ss_cold, k also falls to about 0.23 V, which leaves MCD too little drain voltage. No corner was run on the bench.

Attempt 3: shorter mirror with a smaller level shift
----------------------------------------------------

Reason
   The spread of the needed shift over the corners, and the error of a resistor that supplies it, both scale with the shift itself. Mirror devices closer to MPO in L need less of it. The op runs gave these differences with no resistor:

   .. list-table::
      :header-rows: 1

      * - M3 and M4 at 30 uA
        - gp - dm over the five corners (mV)
      * - L = 2 um, W = 336 um (starting design)
        - 33.5 to 51.0
      * - L = 1 um, W = 180 um
        - 21.8 to 31.2
      * - L = 0.75 um, W = 136 um
        - 5.2 to 19.3
      * - L = 0.5 um, W = 91 um
        - -41.1 to -14.9

   L = 1 um halves the spread. It also costs gain at gp, because the mirror's conductance rises, which the smaller residual must outweigh. L = 0.75 um has a spread of 14 mV and a lower gain still.

Change
   M3 and M4 become L = 1 um, W = 180 um (nf = 12), and ``XRS`` becomes L = 11 um (about 2.8 kOhm, 27 mV at 9.7 uA). The input chopper's nfets are widened at the same time for the ripple (see the record of the ripple row, attempt 2).

.. list-table:: Attempt 3 (signoff)
   :header-rows: 1

   * - Corner
     - Chopped mean (uV)
     - Held A and B (uV)
     - Ripple (mV)
   * - tt
     - -132.8
     - -24.6
     - 4.16
   * - ss_cold
     - 44.7
     - 49.8
     - 4.70
   * - ss_hot
     - -282.5
     - -113.9
     - 5.07
   * - ff_hot
     - -386.5
     - -173.0
     - 7.42
   * - ss_cold_low
     - 265.5
     - 265.8
     - 4.13

Verdict
   Failed and not kept. The held offset is within -173 to +266 uV over the corners, and ss_cold meets the row without mismatch. The two parts left are of about equal size. The resistor's passive corner still moves dm by about 7 mV between ss_cold and ss_cold_low. The switching of the choppers adds -108 uV at tt, -169 uV at ss_hot and -213 uV at ff_hot, while it adds nothing at ss_cold and ss_cold_low. The DC loop gain falls to 50.6 dB at ss_cold_low and 47.5 dB at ff_hot, and THD at ss_hot reads -54.4 dBc against the locked -55 dBc (``signoff sim signoff/troughfree.toml thd --corner ss_hot --samples 0 -j 2 --out build/k_thd_ss_hot``), so the mirror stays at L = 2 um.

With 30 samples the held mean at tt had a sigma of 48 uV in the starting design, which is about 2.5 mV of node difference from the class-AB loop's mismatch divided by the gain of 52. A level shift cannot remove that part, so the row needs a first stage with several times the gain at gp as well as a shift that tracks. Cascodes at the swapped nodes would remove the node difference from the pair and the mirror, but the pair has no room for a cascode at ss_cold with in at 1.25 V (dm at 0.89 V, tail near 0.65 V).

Kept design
-----------

The design that stays is attempt 1 with the input chopper's wider nfets from attempt 2 of the ripple row. It meets the row at tt without mismatch and misses it at the other corners, so the row stays open.

.. list-table:: Kept design (signoff)
   :header-rows: 1

   * - Corner
     - Chopped mean (uV)
     - Held A and B (uV)
     - Ripple (mV)
   * - tt
     - -87.7
     - 12.5
     - 3.08
   * - ss_cold
     - 102.3
     - 91.0
     - 4.52
   * - ss_hot
     - -488.3
     - -295.6
     - 4.56
   * - ff_hot
     - -501.6
     - -285.6
     - 6.18
   * - ss_cold_low
     - 373.5
     - 350.5
     - 4.24

The locked rows were run once on the kept design, each at its binding corner without mismatch, with ``signoff sim signoff/troughfree.toml BENCH --corner CORNER --samples 0 -j 2 --out build/k2_BENCH_CORNER`` (the power-down run adds ``--at temp=125``):

.. list-table:: Locked rows with the kept design
   :header-rows: 1

   * - Bench and corner
     - Figure
     - Limit
   * - ``loop`` at ss_cold_low
     - 57.9 deg, 53.2 dB DC gain
     - 50 deg (target 55)
   * - ``loop`` at ff_hot
     - 68.2 deg, 50.3 dB DC gain
     - 50 deg (target 55)
   * - ``thd`` at ss_hot
     - -56.5 dBc
     - -55 dBc
   * - ``drive`` at ss_hot
     - 6.12 mA source, 12.9 mA sink
     - 4 mA
   * - ``quiescent`` at ss_cold
     - 96.3 uA IQ, 175 uA supply
     - 50 to 200 uA IQ
   * - ``quiescent`` at ff_hot
     - 171.7 uA IQ, 253 uA supply
     - 50 to 200 uA IQ
   * - ``quiescent`` at tt
     - 212 uA supply
     - 320 uA
   * - ``follow`` at ff_hot
     - 3.07 mV
     - 5 mV
   * - ``powerdown`` at ff_hot, 125 C
     - 240 nA
     - 1000 nA

No run with mismatch samples was made on the kept design, at any corner. The nominal figures already miss the row at four corners, and the sigma of 48 uV seen with 30 samples at tt in the starting design is expected to stay, because the level shift leaves the gain at gp unchanged.
