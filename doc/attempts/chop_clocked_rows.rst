Clocked tracking, start-up and THD
==================================

Three rows repeat locked rows with chclk running at 2 MHz: ``follow_chopped`` (tracking error over 0.8 to 1.25 V, at most 5 mV), ``startup_chopped`` (out within 5 mV of in and the vddo current inside 100 to 250 uA, at most 20 us after the ramp) and ``thd_chopped`` (at most -55 dBc). With the chopped first stage, the in-situ clock timing and the mirror level shift in place, the ``follow`` bench read 74.8 mV at tt, the ``startup`` bench never settled (99.6 us, the run's end, at tt with a 10 us ramp and at ss_cold with a 1 us ramp), and the ``thd`` bench read -57.9 dBc at tt, -57.1 at ff_hot, -55.0 at ss_hot, -55.5 at ss_cold_low and -54.76 dBc at ss_cold.

Every figure comes from one bench at one corner:

.. code-block:: sh

   signoff sim signoff/troughfree.toml follow --corner tt -j 1 --at chop=1 --out build/OUT
   signoff sim signoff/troughfree.toml startup --corner tt -j 1 --at chop=1 --at trise=10u --out build/OUT
   signoff sim signoff/troughfree.toml thd --corner ss_cold -j 1 --at chop=1 --out build/OUT

Attempts 1 to 3 were made on copies of the project tree with one change each, and the starting design was left as it was.

Attempt 1: drain and mirror choppers break before make
------------------------------------------------------

Reason
   Under the follow bench's load (5 kOhm to vss) out sources up to 250 uA, so gp sits about 40 mV below dm. The make-before-break overlap of CHD and CHM joins gp and dm for about 0.5 ns at each phase change, and the charge that it moves onto gp (about 45 fC through 1 kOhm) was estimated to move MPO's current by about 50 uA for some nanoseconds, enough for a dip of tens of millivolts on out.

Change
   The PMOS switches of CHD and CHM were driven from ``mb`` (state-A switches) and ``ma`` (state-B switches) instead of ``mab`` and ``mbb``, so they break before make with the overlap as their gap. The ``ma`` and ``mb`` drivers of ``tfb_chopclk`` were made four times wider for the extra gate load.

Figures
   ``follow_chopped`` 74.8 mV at tt, ``startup_chopped`` 99.65 us at tt, ``thd_chopped`` -54.56 dBc at ss_cold. The ``offset`` bench read 3.5 mV of ripple at tt but 13.3 mV at ff_hot, and a chopped mean of -763 uV at ff_hot.

Verdict
   Failed, not kept. Nothing moved, so the overlap was not the cause.

Attempt 2: mirror headers held on by power-down alone
-----------------------------------------------------

Reason
   The two mirror headers are driven by ``mab`` and ``mbb``. They are standard-threshold PMOS devices with their sources at vdd, while the half-supply crossings that time the overlap belong to the low-threshold switches. If both headers were off for a moment at each change, the mirror would lose its supply and gp would fall.

Change
   Both headers' gates were tied to ``pdi``, so they are on in every normal state and off only in power-down.

Figures
   ``follow_chopped`` 74.1 mV at tt, ``startup_chopped`` 99.9 us at tt, ``thd_chopped`` -54.52 dBc at ss_cold. The ``offset`` bench read 11.1 mV of ripple and a chopped mean of +214 uV at tt.

Verdict
   Failed, not kept.

Diagnosis after attempts 1 and 2
   A record of the ``follow`` run at tt around the chclk edge at 20.625 us shows that ``out`` moves by less than 2 mV. The error comes from the ``in`` pin itself: when CHI opens, the charge of its switches pulls ``in`` down by 47 mV behind the 1 kOhm source, and when the other state closes it pushes ``in`` up by 18 mV, each for about 2 ns. The pair's gates drop by about 70 mV together during the 3 ns gap. The ``follow`` and ``startup`` benches compare ``out`` with the ``in`` pin, so they see the kick at every phase change. The THD loss is likely the spikes at each phase change, modulated by the tone, whose sidebands at 1 MHz less multiples of 100 kHz land on harmonics 7 to 9. The spectrum was not split to confirm this.

Attempt 3: smaller input chopper NMOS
-------------------------------------

Reason
   The CHI NMOS switches were widened from 8 to 48 um to take back part of the PMOS switches' charge at the pair's gates. At the ``in`` pin the NMOS charge now outweighs the PMOS charge when the switch opens, so the smaller NMOS was tried again against the pin kick.

Change
   The four CHI NMOS switches back at W = 8 um (nf = 2), L = 0.15 um.

Figures
   ``follow_chopped`` 117.6 mV at tt, ``startup_chopped`` 99.65 us at tt, ``thd_chopped`` -55.10 dBc at ss_cold (met there). The ripple record of the chopped stage shows the same switches at 8 um with 6.1 to 8.2 mV of ripple over the corners.

Verdict
   Failed on tracking and start-up, not kept. It meets THD at ss_cold only by 0.1 dB and makes the ripple worse.

What the rows still need
------------------------

The kick on the input pin must shrink by about a factor of ten. Half-size dummy switches on the ``in`` and ``out`` side of CHI, driven in antiphase, or a CHI whose NMOS and PMOS charge cancel at the pin as well as at the gate, are the next steps. Neither was tried. Note that ``out`` itself tracks within about 2 mV in these runs, so a chip whose ADC samples ``out`` away from the phase changes sees far less than the rows' figures.
