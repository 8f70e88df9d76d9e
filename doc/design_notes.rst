Design notes
============

Each note is a failure met while the first cut was designed, with its cause and its fix. Figures come from ``signoff sim`` runs of the named bench on the schematic at the named corner, unless the note says otherwise.

IQ drift from drain-induced barrier lowering
--------------------------------------------

With MPO and MP5 at L = 0.5 um, the core alone (``core_quiescent`` bench, 5 uA stacks, 10 uA floating current) gave IQ from 98 uA at ss_cold to 169 uA at ff_hot, a spread of 1.7 to 1. MPO sees ``vddo - out`` while its partner MP5 is a diode, and the low-threshold PMOS has a strong barrier-lowering term at short L. Moving MPO and MP5 to L = 0.75 um at the same density brought the spread to 99 to 150 uA. L = 1 um gave 97 to 138 uA but needs 560 um of MPO for the drive rows, which doubles the capacitance on ``gp``.

PMOS stack bottom too low at ss_cold
------------------------------------

With the PMOS stack's upper device on a well at vdd, the bottom of the stack sat at 0.12 to 0.17 V at ss_cold and -40 C, close to the 0.1 V that its current sink needs. MP6 and MPF now sit in their own wells, tied to their sources. This removes the body effect and keeps the two source-to-body voltages equal, which the translinear loop needs. The stack bottom is 0.28 V at ss_cold in the ``quiescent`` bench.

First-stage gain too low for the tracking rows
----------------------------------------------

The first cut of the input stage used L = 0.5 um for the pair and the mirror load. The loop gain was 48 dB and the ``follow`` bench read 6.4 mV at tt and 11.2 mV at ff_hot against the specification's 5 mV. The low-threshold PMOS mirror at L = 0.5 um has an Early voltage near 1 V and sets most of the conductance at ``gp``. The pair and the mirror load moved to L = 1 um, with the mirror still at the density of MPO. The loop gain rose to about 53 dB, and ``follow`` reads 2.1 mV at tt and 3.4 mV at ff_hot. L = 2 um for the mirror gave another 1.5 dB of THD but cost 5 degrees of phase margin at ff_hot, so it was not kept.

THD missed at ss_hot with IQ centred at 100 uA
----------------------------------------------

With the stacks at 4 uA (IQ of 104 uA at tt and 76 to 136 uA over the corners) the ``thd`` bench read -53.3 dBc at ss_hot against -55 dBc. The output stage alone is far from linear. Driven open loop with a sine on ``gp`` for 200 uA peak into 1 kOhm, it gives about -10 dBc at every corner (``core_distortion`` bench on ``tfb_core.toml``), and its transfer is about twice as steep when sinking as when sourcing, so the second harmonic dominates. Lowering the Miller capacitance by a third moved THD by only 0.3 dB, because the distortion left at the output is set mostly by the conductance at ``gp`` and by gm1, not by the loop gain at 100 kHz. The fix was to return the stacks to 5 uA (IQ 127 uA at tt), raise the tail to 30 uA and keep the first stage at L = 1 um. THD is now -56.1 dBc at ss_hot. The margin is small, and a layout that adds capacitance at ``gp`` will eat into it.

Phase margin lost after the first-stage change
----------------------------------------------

The longer pair and mirror added a pole at the mirror node and capacitance at ``gp``, and the phase margin fell to 47 degrees at ff_hot with 1.6 pF in each Miller branch and about 1.3 kOhm of nulling resistance. Each branch now has 2.05 pF and about 4.5 kOhm of ``res_high_po``, which puts the nulling zero in the left half plane near the unity-gain frequency. The ``loop`` bench reads 58 to 69 degrees over the corners.

Source drive at ss_hot
----------------------

MPO of 420 um at L = 0.75 um sources 4.17 mA at ss_hot with the output 0.3 V below vdd, against the specification's 4 mA. The sink side has three times its limit, so MNO can shrink later, but MPO cannot, and a vddo header for power-down would cost source drive. This row must be rechecked whenever MPO, its gate swing or the supply path changes.

Power-down leakage
------------------

With the load returned to vss, the ``powerdown`` bench reads 204 nA at ss and 125 C, 1.19 uA at tt and 125 C, and 6.4 uA at ff_hot and 125 C. Almost all of it is MPO leaking from vddo at zero VSG with the whole supply across it. The stretch row of 1 uA is missed at tt and ff_hot. A pfet_01v8 header on vddo is the planned fix, and it must be sized against the source drive above.

Testbench failures
------------------

The ``loop`` bench first read a loop gain of -25 dB. Its operating point took the supply ramp's value at time zero, which is 0 V. The tester supplies now carry a DC value equal to their final value, so an operating point sees the full supply.

The ``drive`` bench lost its first measurement when the second transient analysis made a new current plot, so each figure is printed right after its own analysis.

The ``startup`` bench cannot use ``{trise}`` inside a ``.control`` block, so its transient is a ``.tran`` card and the control block only runs it.
