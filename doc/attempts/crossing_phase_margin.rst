Phase margin at the crossings
=============================

On the high-gain stage the ``pm`` row misses 50 degrees at six crossings outside CI, all with the passives high: 40.9 degrees at fs, 1.98 V, -40 C, 42.0 at ff, 1.98 V, -40 C, 46.2 and 46.9 at fs and ff, 1.62 V, -40 C, 48.9 at tt, 1.98 V, -40 C and 49.7 at fs, 1.98 V, 27 C (``signoff sim benches/crossings.toml loop --samples 0`` on commit 440a5bb). The locked corners read 56.7 degrees at worst (ss_cold).

The gp nulling resistor (``XRP``, about 6 kOhm) places the compensation zero below the crossover. Above the zero the loop gain flattens at roughly the first stage's gm times the branch resistance, and where that level stays above 0 dB the crossover runs out to the poles of the first and second stages. The pair runs in weak inversion, so its gm is highest when cold (511 uS at -40 C against 374 uS at 125 C), the resistors are 14 % higher with the passives high, and the fast 1.98 V corners add second-stage gain. At fs, 1.98 V, -40 C with the passives high the loop gain falls only from 7.5 to 2.2 dB between 5 and 14 MHz while the phase stays at -87 to -106 degrees, and it crosses 0 dB at 21.2 MHz with -139 degrees.

The model row limits what the compensation may change at tt. The transistors' 50 mV step settles to 1 mV in about 77 ns at tt whatever the compensation, because after the main edge (in band at about 40 ns) the floating pair's differential mode relaxes over about 100 ns and moves ``out`` by -1.7 mV at 65 ns. The two-pole model has no such mode, and it agreed within 3.5 % only while its own ringing ended near the same time. A compensation with more margin makes the model settle sooner.

Attempt 1: shorter gp nulling resistor and larger gn capacitor
--------------------------------------------------------------

``XRP`` at L = 14.4 um (about 3.6 kOhm) and ``XCN`` at 40 by 40 um (3.2 pF), with ``XCP`` and ``XCX`` unchanged. The margin was 60.0 degrees or more at all 66 crossings and the locked corners, and THD at the locked corners moved by at most 0.4 dB. The model row read 18.1 % at tt, 26.5 % at ss_cold and 24.7 % at ff_hot (``signoff sim signoff/troughfree.toml model --corner tt,ss_cold,ff_hot --samples 0``, on a design that also had CHT at 3 um and ``XRPB`` at 90 kOhm), with the transistors at 76.9, 79.7 and 59.7 ns and the model at 63.0, 58.6 and 74.5 ns. Not kept, because the locked model row fails.

Attempt 2: a MOS nulling resistor
---------------------------------

A triode PMOS with its gate on ``vddh`` in place of ``XRP``. Its resistance follows the supply the wrong way, and fs, 1.62 V, -40 C with the passives high read 52.8 degrees. Not kept.

Attempt 3: smaller steps of the same two values
-----------------------------------------------

Each run is ``model`` at tt, ss_cold and ff_hot and ``loop`` at all crossings on a copy with only ``spice/tfb_comp.spice`` changed, from a design with CHT at 1 um and ``XRPB`` at 90 kOhm.

.. list-table::
   :header-rows: 1

   * - ``XRP``, ``XCN``
     - Worst crossing
     - Locked corners
     - Model at tt, ss_cold, ff_hot
   * - 4.5 kOhm, 2.75 pF
     - 52.2 deg (fs, 1.98 V, -40 C, high)
     - 56.1 deg (ss_cold_low)
     - 22.4, 5.5, 11.2 %
   * - 4.5 kOhm, 3.2 pF
     - 53.2 deg (same)
     - 61.0 deg (ss_cold_low)
     - 21.0, 30.1, 33.1 %
   * - 3.6 kOhm, 2.75 pF
     - 54.9 deg (fs, 1.62 V, 27 C, low)
     - 55.6 deg (ss_cold_low)
     - 18.4, 25.4, 7.4 %

Every step that lifts the cold crossings above 50 degrees moves the model past 15 % at tt. The compensation stays as it was, and the case stays in ``signoff/pending``. A model that carries the floating pair's differential mode, with its time constant taken from a block simulation, would free the compensation. It has not been built.
