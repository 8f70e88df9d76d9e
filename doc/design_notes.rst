Design notes
============

Each note is a failure met while the design was built, with its cause and its fix. Figures come from ``signoff sim`` runs of the named bench at the named corner, on the schematic until the core was drawn and on the extracted core after that, unless the note says otherwise.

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

MPO of 420 um at L = 0.75 um sourced 4.17 mA at ss_hot with the output 0.3 V below vdd, against the specification's 4 mA, before the header was added. With the header in place the first sizing (MPO of 500 um) read 3.96 mA at the sf crossing (1.62 V, 125 C), where the PMOS is slower than at ss. MPO and MP5 grew together by a fifth (600 um and 30 um, so IQ is unchanged). The ``drive`` bench now reads 5.78 mA at ss_hot on the extracted core, and the crossings read 4.77 mA at worst (sf, 1.62 V, 125 C, on the schematic).

Power-down leakage
------------------

With the load returned to vss, the first cut's ``powerdown`` bench read 204 nA at ss and 125 C, 1.19 uA at tt and 125 C, and 6.4 uA at ff_hot and 125 C, almost all of it MPO leaking from vddo at zero VSG with the whole supply across it. The header MPH now cuts vddo from MPO's source, and the gp pull returns to vddh behind it, so gp, vddh and MPO's source collapse together.

The header is a pfet_01v8 at the shortest L that leaks under 0.1 nA per um at ff, 1.98 V and 125 C. The ``header_leak`` deck of ``benches/crossings.toml`` measures one 20 um finger, as drawn in MPH, with the whole supply across it (``signoff sim benches/crossings.toml header_leak --corner ff_198_hot_low``):

.. list-table::
   :header-rows: 1

   * - L (um)
     - 0.15
     - 0.18
     - 0.19
     - 0.20
     - 0.21
     - 0.25
     - 0.35
   * - Leakage (nA/um)
     - 176
     - 1.15
     - 0.240
     - 0.080
     - 0.038
     - 0.013
     - 0.0080

L = 0.2 um reads 0.088 nA/um at the fs, 1.98 V, 125 C crossing, which is under the rule but close to it. At 4000 um the header drops about 6.0 mV at 4.4 mA at ss_hot.

The leakage budget below was read from a copy of the ``powerdown`` deck with an ammeter on each branch, on the schematic at 125 C with the load to vss, before the core was drawn. The mirror-load device M4 of the first stage, a low-threshold PMOS, now has the whole supply across it, because gp falls with vddh. About 80 nA of its current at ff_hot goes through the gp pull and MPO into the load.

.. list-table::
   :header-rows: 1

   * - Device
     - ff_hot
     - tt
     - ss_hot
     - fs, 1.98 V
   * - M4 (tfb_input), from vdd
     - 249 nA
     - 57 nA
     - 12 nA
     - 707 nA
   * - MPH, from vddo
     - 82 nA
     - 50 nA
     - 19 nA
     - 164 nA
   * - M4 of the replica
     - 15 nA
     - 6 nA
     - 2 nA
     - 39 nA
   * - Total
     - 289 nA
     - 106 nA
     - 36 nA
     - 915 nA

The stretch row is met at its three corners (258 nA at worst, ff_hot, in the sign-off run of ``signoff/troughfree.toml`` on the extracted core). The fs crossing at 1.98 V is within 10 percent of the row's 1 uA, and M4 is the term to cut if more margin is needed.

THD and phase margin before extraction
--------------------------------------

The margins held before the core was drawn were 55 degrees of phase margin at every corner and crossing and -58 dBc of THD at every locked corner. THD stayed at -56.5 dBc at ss_hot with the first stage at L = 1 um. The second-harmonic current at ``gp`` sets it, through the mirror load's output conductance and the capacitance at ``gp``, not through the loop gain. The mirror load M3 and M4 moved to L = 2 um at the same current density, which halves M4's conductance at ``gp`` and gave 1.5 to 2.5 dB when hot. A longer input pair cut the phase margin to 21 to 37 degrees, and a floating pair at L = 2 um narrowed IQ but cost 1.2 dB of THD, so neither was kept.

The slower mirror and the cold, low-supply crossings with low passives took the phase margin down to 50.6 degrees, because gm1 is highest and IQ lowest there. Each Miller branch went to 2.6 pF and about 6 kOhm of ``res_high_po``, which gave -58.06 dBc at ss_hot and 56.3 degrees at the worst crossing on the schematic. With the extracted core the same crossing (ss, 1.62 V, -40 C, passives low) read 54.98 degrees, so each branch now has 2.75 pF. A larger nulling resistor made it worse (52 degrees at ss_cold with 7 kOhm), because the loop gain then flattens near 0 dB. The crossing reads 57.6 degrees and is kept as the corner ``ss_cold_low`` of ``signoff/troughfree.toml``. The larger capacitors cost about 0.15 dB of THD at ss_hot.

Overshoot when power-down ends
------------------------------

The ``testmodes`` bench first read 383 to 427 mV of overshoot on ``out`` at ff_hot when power-down ended, with the load returned to 1.0 V. In power-down ``vddh`` floats at about 1.45 V at ff_hot, and ``gp`` sits there with it. The header driver turned MPH on within 10 ns, so ``vddh`` jumped to 1.98 V while ``gp`` followed through the 7 kOhm pull and about 5 pF, and MPO drove 0.6 mA into ``out``. Holding the pull longer did not help, because ``gp`` lags ``vddh`` whatever the pull's timing. The header gate is now pulled down by a weak nfet (W = 0.42 um, L = 2 um), so ``vddh`` rises over about 1 us and ``gp`` follows it. The overshoot is 119 mV at ff_hot and the recovery 0.82 us at worst (ss_cold, load to vss) in the sign-off run that CI made.

IQ monitor replica
------------------

The first replica copied each device at 1/20 of its width. The kit's models are binned by finger width, so a 1.25 um copy of MP5 reads 52 mV lower threshold than its 25 um original at the same density, and ``atest`` missed IQ/20 by tens of percent. Every translinear partner in ``tfb_replica`` is now built from separate instances of one unit size, so each pair shares one bin. A single narrow mirror device missed its ratio by 10 to 60 percent, and two bias units in series run 5 percent high when hot, so the NMOS stack takes one whole ``pbias`` unit and runs at 1/5 of the main stack current, with MN7's copy widened to match.

With nulling resistors at the scaled 88 kOhm the unloaded replica's loop gain stayed near 0 dB up to 150 MHz, with 5.6 dB of gain margin. About 21 kOhm gives 67 to 73 degrees of phase margin and 21 to 23 dB of gain margin at the four corners (an AC run of the replica alone, outside sign-off).

The replica's own mismatch is large, because its loop devices are small. Over 30 samples ``atest`` reads 72 to 115 percent of IQ/20 in the sign-off run, and the first runs gave a sigma of 12 to 17 percent. The MN7 and MP5 copies, the monitor devices and the MPF copy contribute most. ``atest`` is therefore a go or no-go check of the output-stage bias, and its rows hold 50 to 150 percent. A tighter reading needs a larger replica and more current in the test mode.

Layout of the core
------------------

``layout/tfb_core.py`` reads W, L and nf of every device from ``spice/tfb_core.spice`` and stacks five bands from the top down, each right-aligned to one routing channel. The first band holds MPH and then MPO with MP5 at the centre of its fingers, in n-wells on vddo. The second holds MNO with MN7 at its centre. The third and fourth hold the halves of MP6 and MPF in four source-tied wells, placed A B over B A. The last holds MN8 and MNF interdigitated A B B A. The matched rows carry a shorted dummy at each end, and each array has a guard ring. Metal 1 runs over the sources and drains, metal 2 in tracks across each band, and metal 3 in the channel joins a net across bands.

The core measures 184 by 90 um. The bands are right-aligned to the channel, so about 100 by 60 um under MPH is empty. Folding MPH into two rows would fill it but would bend the straight strap from MPH to MPO, so it was not done.

MPO's 30 um fingers put its farthest diffusion 16.8 um from the guard ring's taps, past the 15 um latch-up reach, and the layout script refuses such a row. MPO is now 40 fingers of 15 um and MP5 two such fingers at the centre of MPO's row, so W(MPO) is still 20 times W(MP5) and both sit in one finger-width bin.

One licon column on each source strip of MPO gave 0.67 Ohm of contact resistance in the header path. The source strips of MPO and MP5 now carry two columns. Metal 2 tracks that ran to the far edge of the routing channel added capacitance on ``gp`` and ``gn``, so each track now ends at its own strap. The extracted core has 336 fF of wiring on ``gp``, 135 fF on ``gn`` and 291 fF on ``out`` (``signoff extract signoff/tfb_core.toml tfb_core``, with MPO as 40 fingers).

The extracted netlist has one transistor for each finger, and each finger takes its own mismatch draw. Over 30 samples at ff_hot and 125 C the IQ row reads 163 to 178 uA on the schematic and 163 to 187 uA on the extracted core (sigma 4.1 and 5.1 uA), which is inside the specification's 200 uA but past the 180 uA held before extraction.

Strap between the header and MPO
--------------------------------

Extraction is capacitance only, so the strap that carries the source current from MPH's drains to MPO's sources is bounded by hand from the drawn geometry (``build/layout/tfb_core.gds`` from ``layout/tfb_core.py``). The strap is one straight track of metal 2, 3 and 4, 8.57 um high. With the sheet resistances of Magic's technology file (0.125 Ohm per square on metal 1 and 2, 0.047 on metal 3 and 4) it has 2.3 mOhm per um. Taking all 4.4 mA over the whole 163.5 um of the track gives 0.38 Ohm. MPO's source strips on metal 1, MPH's drain strips and the vias add about 0.07 Ohm, so the metal is at most 0.45 Ohm, or 2.0 mV at 4.4 mA. The licon contacts on the source and drain strips add about 0.43 Ohm (1.9 mV) more, which neither the models nor the extraction include. With the header's own 6.0 mV the path drops at most 9.9 mV at 4.4 mA, inside the 10 mV budget.

Crossings
---------

``make crossings`` runs the shortest bench of each block (``loop``, ``quiescent``, ``drive``, ``thd``, ``follow``, ``startup`` at its 1 us ramp and ``powerdown`` at 125 C) at 66 crossings of ``benches/crossings.toml``: the five processes tt, ss, ff, sf and fs at 1.62 and 1.98 V and at -40, 27 and 125 C, with the passives both high and low, and tt with typical passives as well. The benches run every row that they carry, so the chopped rows run there too. The crossings run the cells as ``signoff/troughfree.toml`` lists them, so the core is extracted and the other blocks are schematic. On the high-gain stage (commit 5b7439b) it gave, worst over both held states and with ``chclk`` held and running:

.. list-table::
   :header-rows: 1

   * - Figure
     - Worst
     - Where
     - Limit
   * - Phase margin
     - 40.9 deg, missed at 6 crossings
     - fs, 1.98 V, -40 C, passives high
     - at least 50
   * - DC loop gain
     - 67.7 dB, missed at 2 crossings
     - fs, 1.62 V, 125 C, passives low
     - at least 70 (project row)
   * - THD
     - -59.2 dBc
     - sf, 1.62 V, 125 C, passives high, ``chclk`` running
     - at most -55
   * - Source current; sink current
     - 11.55 mA; 12.67 mA
     - sf, 1.62 V, 125 C, passives low; fs, 1.62 V, 125 C, passives low
     - at least 4
   * - IQ without mismatch
     - 94.0 to 167.8 uA
     - sf, 1.62 V, -40 C; fs, 1.98 V, 125 C
     - 50 to 200
   * - Supply current
     - 287.4 uA
     - fs, 1.98 V, 125 C, passives high, ``chclk`` running
     - at most 320 (at tt)
   * - PMOS stack bottom
     - 0.194 V
     - sf, 1.62 V, -40 C, passives high
     - 0.1 V needed by its sink
   * - Power-down current at 125 C
     - 462.4 nA
     - fs, 1.98 V, passives high
     - at most 1000 (stretch)
   * - Tracking error; with ``chclk`` running
     - 0.44 mV; 4.45 mV
     - fs, 1.62 V, 125 C, passives high
     - at most 5

The phase margin misses the 50 degree row at six crossings, all cold or at room temperature with the passives high and a fast PMOS (fs and ff at -40 C at both supplies, tt at 1.98 V and -40 C, and fs at 1.98 V and 27 C, 40.9 to 49.7 degrees). The gp nulling resistor at its high bound puts the zero below the crossover where the weak-inversion pair's gm is highest. A shorter resistor mends it, but every such step moved the model row past 15 % at tt with the two-pole model of that time, whose agreement rested on the compensation (*Phase margin at the crossings* under ``doc/attempts``), so the case stays in ``signoff/pending``. Those compensations have not been run with the present model. The DC gain misses its 70 dB at fs, 1.62 V, 125 C with either passive bound (67.9 and 68.9 dB in ``signoff sim benches/crossings.toml loop`` on commit 440a5bb). PT has only 0.17 V there, and its weak-inversion conductance (1.63 uS against 0.066 uS at fs, 1.98 V, -40 C) sets about 80 % of the conductance at gn, so an ideal feed in its place read 85.2 dB. CHT at 3 um in place of 1 um returns 12 mV of PT's headroom and gave 70.7 dB, but its gate charge raised the nominal chopped mean at ff_hot from 27 to 72 uV (``signoff sim signoff/troughfree.toml offset --corner tt,ff_hot --samples 0``), so CHT stays at 1 um and the case stays in ``signoff/pending``. Start-up after a 1 us ramp takes 1.58 us at worst with ``chclk`` held (fs, 1.98 V, -40 C, passives high). With ``chclk`` running it missed the 20 us row at eight crossings at 1.98 V, see *Chopped start-up at 1.98 V*. Power-down at 125 C draws 462.4 nA at worst (fs, 1.98 V, passives high), under the plan's 1 uA at that crossing (DR-18), and the header drops 6.15 mV at 4.4 mA at worst (sf, 1.62 V, -40 C). The run took about 56 minutes on 8 cores, most of it in the ``follow`` and ``startup`` benches with ``chclk`` running.

The IQ spread below was run on the unchopped design and has not been repeated. ``make iq-spread`` runs the IQ row with 300 mismatch samples at its two extreme points, on the extracted core:

.. list-table::
   :header-rows: 1

   * - Point
     - Mean
     - Sigma
     - Range
   * - ff_hot, 125 C
     - 170.1 uA
     - 4.17 uA
     - 155.0 to 187.2 uA
   * - ss_cold, -40 C
     - 94.2 uA
     - 4.28 uA
     - 80.2 to 113.5 uA

Every sample is inside the specification's 50 to 200 uA. One sample of 300 at ff_hot (sample 25, 187.2 uA) is past the 180 uA held before extraction, and it lies 4 sigma above the mean while the next highest is 179.8 uA.

Model against the transistors
-----------------------------

The loop is not a two-pole loop above its unity-gain frequency. The nulling zero sits near that frequency and lifts the phase margin, while the mirror node and the output stage add phase faster than one pole does (at tt -138 degrees at 17.8 MHz and -190 degrees at 31.6 MHz, ``loop`` bench). A second pole read from the margin or from the -135 degree point gave a model whose agreement with the transistors rested on where its own ringing happened to end, and it moved with every change of the compensation. The model bench therefore fits each loop record from 100 kHz to 60 MHz to an integrator with one zero, a pole pair and a delay (``benches/loop_fit.py``). At tt the fit's rms error is 0.005, gain in nepers and phase in radians.

A falling 50 mV step rings longer than a rising one, and at tt the transistors settle to 1 mV in 101.2 ns falling against 77.6 ns rising. The cause is the floating pair's slow mode. The first stage moves ``gn`` at once, while ``gp`` follows through ``XCG`` and the floating pair, so ``gp - gn``, which sets IQ through the translinear loop, moves and then relaxes over about 100 ns. 50 ns after a rising step at tt, ``gp`` is 9.2 mV up and ``gn`` 9.2 mV down, and IQ is about 16 % low; after a falling step IQ is about 18 % high (a copy of the ``model_step`` deck with the gates and the vddo current saved, stepping once from rest). The loop follows IQ: with 22 % more IQ at tt its pole pair moves from 21.8 to 23.4 MHz and its damping from 0.66 to 0.62, so the step after a falling edge rings more. The model carries the slow mode as a high-pass of ``out``, with its gain and time constant fitted to the vddo current of the ``model_ac`` deck's AC run (5.30 per volt and 104 ns at tt), and takes the loop's figures at the present IQ from two more loop runs with 1 uA across the floating pair each way.

The ``in`` pin carries 5.30 pF at tt (``model_ac`` deck), so the bench's 1 kOhm source delays the transistors' step by about 5 ns. The model puts the same pole before its loop.

The ``model_step`` deck steps up at 4 us, 3 us after the supply ramp, because at ss_cold the output is still moving at 2 us, and steps back down at 5.5 us. The model bench's two windows each start as long before their edge as they run after it, so each tail begins well after its step.

With these the model reads 2.9 % at tt, 3.1 % at ss_cold and 4.6 % at ff_hot, the worse of the two directions at each corner (run of commit 2921a22). With one nulling resistor ten times too long (the planted fault ``nulling_resistor_tenfold``) the loop has a doublet near 1 MHz that the fitted shape has no term for. At tt the transistors then settle in 232.4 ns rising and 260.7 ns falling against 187.1 and 173.2 ns for the model, and ``model_settle`` fails at 33.6 % (``signoff sim signoff/troughfree.toml model --corner tt`` on a copy with the fault's patch).

Test register and its flow
--------------------------

``rtl/tfb_testreg.sv`` synthesises to 11 flip-flops and 47 other cells on sky130hd. The flow's slow corner is the cold library (``ss_n40C_1v60``), because at 1.60 V the cells are slower at -40 C than at 100 C (9.16 ns of setup slack against 9.43 ns on the same layout). The setup slack at both corners is set by the 10 ns bound on the release of ``rst_n``, and the worst clocked path has about 10.6 to 12.9 ns of slack. The worst hold path at the fast corner is a mode register that holds its own value, with about 0.24 ns of slack.

The register-driven test-mode run (``testmodes_register``) could not use a second ``tran`` for the load returned to vss, because Icarus cannot start again inside the same ngspice process ("This VVP simulation has already run and can not be reused"), after which d_cosim reports no ports. Both load returns now run in one 320 us transient, and the load has its own return source that steps to vss at 160 us, so the second pass starts from the gate-monitor mode with the supply already up, not from power-up. The static-pin ``testmodes`` deck was changed to the same form, and both decks take their figures from one measurement file, ``benches/testmodes_measure.inc``. The register's edges reach the mode pins about 4 ns later than the static sources' and with a sharper slope, which moves the replica's start-up by up to 50 ns between the two runs. The tester pins enter the register through an ``adc_bridge`` with one threshold at half the supply, because a band would pass a ``tck`` edge as 0, x, 1 and clock the register twice. XSPICE cuts ngspice's truncation-error tolerance to 1 when a digital device is present, which moved the overshoot by 3 mV and the recovery by 30 ns against the static-pin run, so the deck sets ``xtrtol`` back to 7.

First chopped stage
-------------------

The first chopped stage dropped the top source into ``gp``, loaded the pair with a PMOS mirror into ``gp`` and fed the floating pair from two sinks beneath cascodes, with the four choppers CHI, CHD, CHM and CHS. Its held states, gaps, overlaps, duty and power-down rows were met, but its chopped mean (138 to 669 uV) and gain error (0.7 to 1.7 mV across the range) were set by its gain of about 52 at ``gp``, and the records of its open rows are kept under ``doc/attempts``. Its input pair (96 um) and the four-chopper clock block stay in the high-gain stage below.

High-gain chopped stage
-----------------------

The first stage now delivers its signal into ``gn``, where cascodes fit. The low-threshold pair drives two PMOS diodes (PD1, PD2), and 1:1 copies of them (PO1, PO2) feed the cascodes PC1 into ``dn`` and PC2 into ``gn``. ``dn`` is the input of a wide-swing cascoded NMOS mirror (NM1, NM2 beneath NC1, NC2) whose output is ``gn``. A long pfet (PT) feeds the floating pair into ``gp``, and its twin (PT') feeds a replica of the floating pair between ``dp`` and ``dn``, so ``dp`` follows ``gp`` as ``dn`` follows ``gn``. CHI swaps the inputs at the pair's gates, CHO swaps PO1 and PO2 between the cascodes' sources, CHN swaps NM1 and NM2 beneath NC1 and NC2, and CHT swaps PT and PT' between ``gp`` and ``dp``. The clock block is unchanged. The mirror headers of the first chopped stage are gone, because in power-down ``nbias`` and ``pbias`` cut the tail, PT and PT' statically.

The stage reached its figures after these changes:

- With PO, PC and NC at L = 0.5 um the cascodes' output conductance was about 0.6 uS on the node pair ``gp`` and ``gn``, and the loop read about 70 dB at ff_hot. At L = 1 um the loop read 75.7 to 93.1 dB over the corners (``signoff sim signoff/troughfree.toml loop offset offset_range --samples 0``, which also gives the other figures of this list before the cascodes went to L = 2 um), and the final stage reads 77.1 to 96.3 dB in the sign-off run of commit 5b7439b. NC at L = 2 um and NM at L = 1 um were worse. NM at L = 1 um moved ``dn`` away from ``gn`` and the chopped mean at ff_hot to 209 uV.
- The cascode bias runs each bias device at its cascode's density on a ``res_high_po`` drop (``XRPB`` with ``XPB`` for PC, ``XRNB`` with ``XNB`` for NC), so PO keeps about 0.3 V and NM about 0.27 V beneath their cascodes at every corner (DR-19).
- At ff_hot PT has only 0.19 V, so its gds follows its current whatever its size. The feed was cut from 10 to 4.2 uA, and MPF and MNF of the core went from 100 to 40 um, which keeps their density at 0.1 uA per square and IQ where it was. PT at L = 8 um moved the chopped mean at ff_hot to 86 uV and was not kept.
- The signal reaches ``gp`` only through the floating pair, so a 2 pF MIM capacitor (``XCG``) joins ``gn`` to ``gp`` (DR-23). The phase margin was 61.5 to 72.9 degrees in both held states, and with the larger cascodes it is 56.7 to 67.7 degrees (sign-off run of commit 5b7439b).
- CHI's gate charge lands on ``inp`` at each change. Behind 1 kOhm it kicked the pin by 40 to 53 mV and drew about 19 nA on average. A 5 pF MIM capacitor at ``inp`` (``XCIN``) brings the kick to 3 to 6 mV and the mean current under 2.2 nA.
- The switching term dominated the chopped mean (see below). CHT went from a low-threshold pfet of 4 by 0.35 um to a standard pfet of 1 by 0.15 um, and CHI from 48 to 12 um a switch.

Switching term
--------------

The chopped mean was read at three clock rates with ``offset_range`` (``signoff sim signoff/troughfree.toml offset_range --corner tt,ff_hot --samples 0 --at fchop=500k,2meg,4meg``), first with the stage as it was first built (CHT at 4 um of low-threshold pfet, CHI at 48 um), once without and once with ``XCIN``, and again at the end. The part that grows with the clock rate is the charge of the phase changes.

.. list-table:: Chopped mean at 1.0 V (uV), without mismatch
   :header-rows: 1

   * - Stage
     - Corner
     - 0.5 MHz
     - 2 MHz
     - 4 MHz
   * - first built, without XCIN
     - tt
     - 30.9
     - 145.7
     - 292.0
   * - first built, without XCIN
     - ff_hot
     - 62.1
     - 193.2
     - 395.1
   * - first built, with XCIN
     - tt
     - 9.5
     - 52.6
     - 108.1
   * - first built, with XCIN
     - ff_hot
     - 52.1
     - 157.4
     - 302.0
   * - final
     - tt
     - -3.6
     - -4.3
     - -4.5
   * - final
     - ff_hot
     - 15.2
     - 27.0
     - 40.9

With ``XCIN`` the mean at ff_hot rose by about 71 uV per MHz of clock, so the switching term was about 140 uV at 2 MHz, against a budget of 40 uV. Changing CHT alone brought the mean at 2 MHz from 157.7 to 33.8 uV at ff_hot and from 52.6 to 8.8 uV at tt (``offset`` bench), and a 0.42 um CHT gave 31.6 uV. CHT switches at ``gp`` and ``dp`` alike, but the two nodes do not return its charge alike, so its channel charge was the largest part. CHO as a 2 um standard pfet moved the mean by under 10 uV and was not kept. In the final stage (with PC and NC at L = 2 um as well, see *Cascode sources* below) the mean at ff_hot grows by about 7 uV per MHz of clock, so the switching term is about 15 uV at 2 MHz, inside its 40 uV budget.

Cascode sources
---------------

With 30 samples the chopped mean spread -104 to +119 uV at tt, -141 to +114 uV at ss_hot and -148 to +263 uV at ff_hot (``signoff sim signoff/troughfree.toml offset --corner tt,ff_hot,ss_hot --samples 30``, with PC and NC at L = 1 um), while the nominal means were 9 to 34 uV. The spread did not follow the samples' held offsets (correlation 0.06 to 0.08), so it was not the unchopped offset leaking through. The cascodes' sources (``c1`` and ``c2`` beneath PC, ``s1`` and ``s2`` beneath NC) are node pairs that no chopper encloses: the threshold spread of PC and NC moves them with one sign in both states, and the output conductance of PO and NM turns that into current. PC and NC at L = 2 um with four times the area (and PB and NB alike) brought ff_hot to -61 to +137 uV, cost 4.2 degrees of phase margin at ss_cold_low (57.3 degrees) and raised the DC gain at ff_hot to 77.1 dB. The row stays open at ff_hot, and its three attempts on this stage are recorded in *Chopped offset of the high-gain stage* under ``doc/attempts``.

Unchopped offset and ripple
---------------------------

The held offset over 30 samples has a sigma of 2.6 to 2.7 mV (-5.2 to +7.3 mV at tt, ss_hot and ff_hot), against 0.57 mV for the unchopped design, because the stage adds the PMOS copies and the NMOS mirror to the input pair. The NMOS mirror (32/0.5 um, at MNO's density so that ``dn`` sits at ``gn``) is the largest term. The chop frequency lies below the loop's unity-gain frequency, so ``out`` carries plus and minus this offset, and the ripple over 30 samples reaches 15 to 18.5 mV against the 6 mV row. The records are in *Chopped ripple of the high-gain stage*.

gp - dp
-------

The replica holds ``dp - gp`` equal to ``dn - gn``, and ``gn`` follows MNO at IQ while ``dn`` follows NM1 at a fixed current. The ``offset`` bench reads ``gp - dp`` of -20.6 to +4.5 mV over the corners without mismatch (sign-off run of commit 5b7439b), past the 3 mV budget. Through PT's gds that gives a feed difference of -6.1 to 9.8 nA over 30 samples at every corner (``chop_feed`` row), inside its 20 nA and about 25 uV at the input at worst. A servo of the replica's gates would hold ``dp`` at ``gp``. It was not built, and the budget stays open in ``signoff/pending``.

Chopper clock
-------------

``tfb_chopclk`` divides ``chclk`` by two in a static master-slave flip-flop with weak keepers, so a held ``chclk`` keeps the state, and ``pdi`` resets it to state A. ``chclk`` is gated with ``pdi`` at the first gate, with the ``pdi`` PMOS at the vdd end of the stack, so a clock that runs in power-down draws nothing from vdd. The CHI gap is set by two RC sections in series (``res_high_po`` into NMOS-gate capacitors) with a threshold inverter between them. One section rises while the other falls, so their summed delay hardly moves with the inverter's threshold, which shifts from 0.38 to 0.55 of the supply over the crossings. A shorter section places the make-before-break change of CHO, CHN and CHT (CHD, CHM and CHS on the first chopped stage) inside the gap, and three slow inverters at L = 0.35 um set its overlap.

Failures met while it was built:

- One RC line into one threshold gave gaps of 3.4 and 4.0 ns in the two directions at tt. The two-section line fixed it.
- At ss_cold and 1.62 V a threshold inverter detected a slow line 1.2 to 2.4 ns late, so the gap spread 2.3 times over the corners. Each threshold now drives the next section directly.
- With MIM capacitors the passive corners alone spread the gap from 3.1 to 7.5 ns. NMOS-gate capacitors follow the transistor corner's oxide instead (about 4 percent), and the gap is now 2.6 to 4.4 ns. Note that these capacitors do not move with the passive corners of a run.
- A low-threshold threshold inverter leaked about 1 uA per um at ff and fs, 125 C, and was not used.
- pfet_01v8 at L = 0.2 um leaks about 1.2 nA per um at ff and 1.5 nA per um at fs with 1.98 V across it at 125 C, far more than the header's figure at 0.08 nA per um. Every PMOS of the block is at L = 0.3 um or more, and the block draws under 3 nA in power-down.
- The first drivers were sized for the estimated gate loads (100 to 150 fF). The switches and the mirror headers load ``mab`` and ``mbb`` with about 0.6 pF and ``iab`` and ``ibb`` with about 0.3 pF, and in the buffer the overlap read 1.32 ns at ss_cold. The ``mab`` and ``mbb`` drivers and their pre-drivers were made about five times wider. The ``offset`` bench now reads the gap and the overlap at the switches themselves.

Chopped start-up at 1.98 V
--------------------------

On the high-gain stage the start-up with ``chclk`` running missed the 20 us row at eight crossings at 1.98 V (25.6 to 90.6 us, ``make crossings`` on commit 5b7439b). The output was not at fault. After the ramp ``out`` stayed within 0.39 to 0.63 mV of the source, but at every phase change the vddo current spiked for about 0.1 ns, to 250.1 to 267.3 uA at seven crossings and down to 97.9 uA at sf, 1.98 V, -40 C, so the settle script found the last spike that its time step happened to catch outside the 100 to 250 uA band. The ``mab`` and ``mbb`` drivers of ``tfb_chopclk`` had been sized for the 0.6 pF of the first chopped stage's mirror headers, while CHO and CHT load them with about 25 fF, so their edges took about 0.1 ns with a fast PMOS at 1.98 V. CHO's charge then moved ``c1`` and ``c2`` by 0.1 V and ``gn`` by 1 mV within 50 ps, and ``XCX`` with MPO's gate drew about 80 uA through the header. The ``mab`` and ``mbb`` drivers and their pre-drivers now match the ``ma`` and ``mb`` ones. The eight crossings read 0.99 to 1.63 us (``signoff sim benches/crossings.toml startup --at chop=1 --at trise=1u`` at those crossings, commit 440a5bb), the CHI gap 2.6 to 3.6 ns and the overlap 0.33 to 0.74 ns at tt, ss_cold_low and ff_hot (``chopclk`` bench), and the nominal chopped mean moved by under 0.4 uV.

The ``chopclk`` bench still loaded ``mab`` and ``mbb`` with the first chopped stage's 350 fF and the CHI lines with 300 fF, so with the smaller drivers it read a CHI window that the buffer does not have. Its loads are now the high-gain stage's switch gates with their wire.

Noise and supply rejection limits
---------------------------------

The buffer drives a 12-bit ADC on a 1.25 V range, whose LSB is 305 uV and whose quantization noise is 88 uVrms. The buffer's output noise from 1 Hz to 10 MHz may be as large as the ADC's own quantization noise, so that the ADC's SNR falls by at most 3 dB (half a bit). The ``noise`` bench drives ``in`` through 1 kOhm, and that resistor's noise is part of the figure, as a real source's would be. The supply is shared with switching regulators, and the rail is taken to carry 10 mV peak to peak of ripple at 1 MHz. That ripple must leave less than half an LSB (153 uV peak to peak) on ``out``, so the rejection of vdd and vddo together must be at least 20 log(10 mV / 153 uV) = 36.3 dB at 1 MHz.

A stricter noise limit of 44 uVrms (1 dB of SNR) was weighed first. The unchopped buffer read 43.7 to 80.2 uVrms, mostly white noise of the feeds and the input pair over the closed-loop bandwidth, which chopping does not touch. The limit was set at the quantization noise instead, because a housekeeping ADC that reads supplies and temperatures gives up half a bit more readily than the buffer's bandwidth, which the phase margin and THD rows hold. The chopped buffer reads 39.8 to 66.8 uVrms over the corners and rejects 47.3 to 60.3 dB at 1 MHz (the ``.ci/run`` sign-off run of commit 21d0c58). The high-gain stage reads 49.0 to 79.1 uVrms and rejects 41.5 to 46.2 dB at 1 MHz (sign-off run of commit 5b7439b).

Supply rejection at 1 MHz
-------------------------

The unchopped buffer rejected 1 MHz ripple on vdd and vddo together by only 23.6 to 28.6 dB. With both rails moving, ``gp`` follows the supply (0.993 of the ripple at tt, because MPF's gate sits on the PMOS stack from vdd), so the ``gp`` Miller capacitor carries the whole ripple and its current, about 17 uA per volt at 1 MHz, reaches the gate pair, which the loop reads as an input error. An equal MIM capacitor from ``vddh`` to ``gn`` (XCX) puts the same current back, and the ``gn`` nulling resistor was shortened from L = 24 to 18 um to hold the phase margin. The three attempts are recorded in *Supply rejection at 1 MHz* under ``doc/attempts``. They were made on the unchopped first stage. On the chopped stage the same capacitor gives 47.3 to 60.3 dB in the sign-off run of commit 21d0c58.

Divider state in the AC benches
-------------------------------

An operating point of the divider's latches is arbitrary, and ngspice drops a ``.nodeset`` once it falls back to gmin stepping, which it does for this circuit. The ``loop`` deck therefore pulls the divider's ``q`` node to the wanted state through 1 kOhm from a bench source, and prints the state that it ran in. Without mismatch the two states are mirror images, and the ``pm`` and ``pm_state_b`` rows read the same.

Run time in CI
--------------

One run of the first ``offset`` deck, with the range, the start and stop of the clock and the held states in 70 us, took 4 min 17 s at tt, because every chop edge costs many time steps. The bench was split. ``offset`` reads whole chop periods at 1.0 V and the two held states and runs with 30 samples at every corner. ``offset_range`` reads the three input levels chopped and held and the start and stop of the clock without mismatch. The 10 ns largest step moved the chopped mean by 0.4 uV against a 5 ns step.

With the extracted core, the model bench, the flow and the first chopped stage, CI took 40 to 47 minutes on 8 cores. These changes brought it back:

- The header MPH is drawn as 40 fingers of 100 um in place of 200 of 20 um, in a ring of its own beside MPO's band. Its gate is static, so the fingers' gate resistance costs nothing. The extracted core has 145 devices in place of 305, and the ``quiescent`` deck at tt with ``chclk`` running took 21 s in place of 47 to 51 s (one thread, on a loaded machine). The layout script's latch-up check now finds the farthest point of every diffusion from the nearest tap contact of the right type in any direction, and stops above 14.5 um. The worst point is 10.76 um, across MPH's fingers.
- Every transient deck but ``testmodes_register`` selects KLU (``.options klu``), and ``.noise`` never does. With KLU the ``testmodes_register`` deck, which runs the register in Icarus through d_cosim, ran for 25 minutes at ff_hot and at ss_hot without finishing in the first CI run of the high-gain stage, against 76 s for both without it, so it keeps the default solver. The ``offset`` bench at tt, on the stage before CHT and CHI were changed, took 26.9 s with KLU against 31.8 s with the default solver, and printed the same figures to five digits (chopped mean 52.581 uV, ripple 2.8693 mV, both held offsets).
- The ``chopclk`` bench's largest step went from 100 to 300 ps, because the edges themselves are resolved by the step control and the idle time between them took most of the run. It took 32 s for tt, ss_cold and ff_hot in place of 87 s. The clock block's supply current moved from 4.40 to 4.44 uA at ff_hot, the duty by under 0.01 %, and the CHI gap at tt by under 60 ps.
- ``offset`` reads 4 whole chop periods in place of 8 and ends at 15.75 us in place of 19.75 us, and ``offset_range`` reads 4 periods at each level and starts the clock at 5 us. On the same record the mean over 4 to 8 us and over 4 to 12 us differ by 0.5 uV at tt and 0.2 uV at ff_hot.

``.ci/run`` prints its own run time. The sign-off run of commit 5b7439b (fresh clone, empty HOME) took 23 min 15 s on 8 cores. Its benches took, in core-minutes read from the file times of its run folders, 28 for ``testmodes``, 26 for ``quiescent`` (270 mismatch runs), 23 for ``offset`` (150 mismatch runs), 22 for ``startup``, 12 for ``thd``, 11 for ``model``, 8 for ``follow``, 6 for ``testmodes_register`` and 3 for ``chopclk``, about 141 in all. With the test-bus buffers and the recovery measure, the sign-off run of commit fc20ca3 (fresh clone, empty HOME, with a copy of the shared folder beside it) took 26 min 43 s.

The sign-off run of commit 2921a22, with the model's slow mode, took 33 min 21 s the same way, 1667 s of it in the rows and 266 s in the faults. The model bench took 6 min at tt there, and its planted fault reruns it after the rows. Under the ngspice settings that signoff gives, each point of the ``model_swing`` deck's 10 mV sweep stepped gmin, and the deck alone took 2 min 38 s at tt. A sweep of 36 steps from vss to the supply gives the same swing at tt, ss_cold and ff_hot in about 35 s, and ``signoff sim signoff/troughfree.toml model --corner tt`` took 3 min 14 s with it (commit 3307dc7). No whole CI run has been made on that commit.

Model with the chopper
----------------------

The model divides ``chclk`` by two, resets to state A with ``pd``, and takes each held state's offset and the chopped mean from the ``offset`` bench at its corner. While ``chclk`` runs (a rising edge within one and a half periods, and periods under 2.5 us) each state carries the residual that moves the mean over whole periods to the chopped mean. ``tests/test_model_chop.py`` steps it in Icarus with known offsets.

The model row first read 97 % at tt. The transistor step was timed from the ``in`` pin, which sits below the source before the supply is up, because CHI's PMOS wells are at vdd and their junctions conduct. The settle script then found the input's half step during power-up. The ``model_step`` deck now writes the source's voltage as the input.

Chopped mode outside CI
-----------------------

These runs were made on the design of commit 5b7439b, one command each, and are not part of CI.

With ``chclk`` held high (``make chop-cases``, first command, at tt, ss_cold_low and ff_hot) every locked row that the run covers held: phase margin 57.3 to 62.2 degrees in both states, THD -63.2 dBc at worst, source current 15.6 mA and sink current 17.7 mA at least, supply current 273.2 uA at most, tracking error 0.28 mV at most and DC loop gain 77.1 dB at least. The IQ row was left out of that run. With a 30/70 ``chclk`` the chop duty is 49.96 to 50.00 percent at every corner (``chop_duty`` rows of the sign-off run). With ``chclk`` running in power-down, the supply current is that of the held clock within 0.3 nA (``powerdown_chopped`` rows). When ``chclk`` starts or stops mid-run, ``out`` moves by 0.23 to 0.50 mV and at most 0.02 mV (``offset_range`` bench of the sign-off run), and it is back within the ripple at once.

With ``chclk`` at 0.5 and 4 MHz (``make chop-cases``, second command, without mismatch) the chopped mean at 1.0 V is -3.6, -4.5 and 15.2 uV at 0.5 MHz and -4.5, -3.3 and 40.9 uV at 4 MHz (tt, ss_cold, ff_hot), against -4.3, -3.7 and 27.0 uV at 2 MHz. The chopped gain error from 0.8 to 1.25 V is -0.002 to -0.017 % at 0.5 MHz and -0.004 to -0.037 % at 4 MHz. At 4 MHz the mean at 0.8 V reaches 110.8 uV at ff_hot, past the 100 uV that the ``chop_mean_0v8`` row holds at 2 MHz, and the excursion when ``chclk`` starts reaches 0.58 mV. Both held states were right in every run.

With a 10 and a 100 kOhm source (``signoff sim signoff/troughfree.toml offset --corner tt,ff_hot --samples 0 --at rsrc=10k,100k``) the in pin's mean current is -0.31 and -0.14 nA at tt and -0.94 and -0.88 nA at ff_hot, and the chopped mean is -0.8 and 10.0 uV at tt and 35.2 and 113.2 uV at ff_hot. The pin's current times the source's resistance accounts for the rise at ff_hot (0.88 nA times 100 kOhm is 88 uV), so a 100 kOhm source misses the 100 uV aim there. The kick at a phase change stays at 1.2 to 1.7 mV whatever the source, because ``XCIN`` takes the charge.

With 30 mismatch samples at tt (``signoff sim signoff/troughfree.toml offset_range --corner tt --samples 30``) the held gain error from 0.8 to 1.25 V is -0.0034 to -0.0029 % and the chopped one -0.0099 to -0.0087 %, and the chopped means are -34.8 to 76.8 uV at 0.8 V and -78.7 to 34.0 uV at 1.25 V.

The model bench at ss_cold and ff_hot now runs in CI (row ``model_settle_corners``), see *Model against the transistors*.

Entering the gate-monitor mode
------------------------------

The model bench's ``model_modes`` deck switches from the IQ monitor to the gate monitor with the test bus discharged. With the bus fed from ``gp`` and ``gn`` through 20 kOhm, 13 to 15 us after the change the buffer drew 3.97 mA at tt, because the bus lines' 100 pF dragged ``gp``, which PT feeds with 4.2 uA alone, down for tens of microseconds while MPO and MNO both conducted. The same 10 MOhm tester load drew about 0.18 uA from ``gp`` in the settled mode, which moved ``gp - gn`` itself and left the read-back rows at up to 7.5 mV (*Gate read-back with the high-gain stage* under ``doc/attempts``).

``tfb_busbuf`` now drives each bus line from a five-transistor OTA in unity gain that runs only in this mode, and ``gp`` and ``gn`` see only a sampling switch and an OTA gate. In a copy of the test-mode deck with vgmon rising into a discharged bus, the peak supply current fell from 20.7 to 0.52 mA at ff_hot and from 5.26 to 0.28 mA at ss_cold, and ``gp`` is back within 1 mV after 0.47 us in place of 47.3 us (commit ea6af2c's netlists). The buffers add 16.7 uA at ff_hot in this mode and nothing in the others. The architecture's 20 kOhm isolation resistors are gone, because the OTAs already keep the bus off ``gp`` and ``gn`` and a resistor after an OTA would add its drop to the reading.

The first buffers met the read-back rows at the locked corners but read 5.93 mV at fs, 1.98 V, 125 C and 5.34 mV at fs, 1.62 V, 125 C (``signoff sim benches/crossings.toml testmodes``). In a unity-gain follower the input device on the output side has only its own gate-source voltage minus the mirror's across it, and the gn buffer's PMOS pair kept 0.09 to 0.12 V there and ran in triode. Its well now goes to vdd, so body effect lifts its VSG and it keeps 0.30 V or more at every crossing, at the cost of tail headroom at ss, 1.62 V, -40 C (0.31 V in place of 0.43 V). Both buffers' pairs and mirrors are at L = 4 um or more, for loop gain and matching. The read-back reads 0.10 to 0.72 mV at the six worst crossings and the locked corners, and 0.04 to 1.96 mV over 30 samples at tt with a sigma of 0.67 mV, against 1.56 mV for the first buffers (runs on commit c4096ec's netlists). The read-back rows now carry 30 samples. The gp buffer's loop gain is only 29 to 56 at fs and ff, 1.98 V, 125 C, where its mirror's output side has 0.18 V, which is enough at the gate voltage that ``gp`` really has there. A cascoded mirror would widen that range.

The first sign-off run with the buffers (fresh clone of commit bebe70b) missed ``chop_mean_0v8`` at ff_hot with 135.9 uV, and ``chop_offset`` had 12 of 150 samples outside, up to 230.9 uV. The nominal chopped mean at 1.0 V and ff_hot read 25.8 uV without the buffers, 44.9 uV with the first buffers and 75.4 uV with the larger ones (``signoff sim signoff/troughfree.toml offset --corner ff_hot --samples 0`` on copies). The minimum low-threshold sampling switches leaked into ``gp`` and ``gn`` at ff, 125 C, and a current there is not chopped. Standard-threshold switches brought the mean back to 25.8 uV but did not turn on at ss, 1.62 V, -40 C (read-back 7.6 mV with the load to vss), so the switches stay low-threshold at L = 1 um, which reads 25.9 uV at ff_hot and 0.10 and 0.35 mV of read-back at ss, 1.62 V, -40 C with the passives high.

Testbench failures
------------------

The ``loop`` bench first read a loop gain of -25 dB. Its operating point took the supply ramp's value at time zero, which is 0 V. The tester supplies now carry a DC value equal to their final value, so an operating point sees the full supply.

The ``drive`` bench lost its first measurement when the second transient analysis made a new current plot, so each figure is printed right after its own analysis.

The ``startup`` bench cannot use ``{trise}`` inside a ``.control`` block, so its transient is a ``.tran`` card and the control block only runs it.

The ``testmodes`` bench could not find the recovery after power-down, because the trapezoidal rule left the vddo current ringing by 8 percent either way from step to step. The deck uses Gear integration.

The planted layout fault was not caught at first, because ``make layout`` found the ``layout/`` folder and reported nothing to do. The target is phony.

The ``drive`` bench first probed ``v(xdut.xcore.vddh)``, which does not exist, because ``vddh`` is a pin of ``tfb_core`` and takes its name from the level above. It probes ``v(xdut.vddh)`` of ``tfb_amp``.

The ``noise`` bench could not take its densities with ``meas``, which ngspice refuses on a noise plot, so each density comes from a single-frequency ``.noise`` run. With ``save v(out)`` in the deck, ``.noise`` kept no data, so the deck saves nothing of its own. The ``psrr`` bench first echoed the names that ``meas`` had already printed, which gave signoff two readings of each, so it no longer echoes them.

The first ``offset`` deck timed the chopper phases with the n-th crossing of each line, which paired edges of different state changes and read gaps of -997 ns. Each edge is now searched for after the edge that starts its change.


The ``testmodes`` bench found the recovery after power-down with a crossing search for the last exit from the 5 mV and 5 % bands. At tt sample 24 the high-gain stage's held offset of 7.1 mV keeps ``out`` outside the 5 mV band for good, so the search found nothing, signoff voided the run, and the ``atest_ratio`` rows had no figure for that sample. The bench now takes the last time step outside either band. A run that never comes back reads the whole 30 us window, which fails the ``recover`` rows, and a run that never leaves reads zero. The bands and limits are unchanged. With 30 samples at tt the atest rows read 84.0 to 125.0 %, and sample 24 reads 105.9 % with a recovery of 30 us (``signoff sim signoff/troughfree.toml testmodes --corner tt --samples 30`` on commit a663444). ``tests/test_testmodes_measure.py`` runs the measures on known waveforms.
