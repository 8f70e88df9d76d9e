Gate read-back with the high-gain stage
=======================================

The rows ``readback`` and ``readback_vss`` (and their twins with the modes set by the register) ask that ``tbus_p - tbus_n`` in the gate-monitor mode differs from ``gp - gn`` in normal mode by at most 5 mV, with the tester's 100 pF parallel 10 MOhm on each bus line. With the first chopped stage they read 2.94 mV at worst. With the high-gain stage they read 4.6 to 7.5 mV (7.5 mV at ff_hot, 5.3 mV at ss_hot, ``signoff sim signoff/troughfree.toml testmodes --samples 0``).

Each bus line draws its pin voltage over 10 MOhm, about 0.18 uA from ``gp`` at ff_hot (1.8 V) and 0.05 uA from ``gn``. The current from ``gp`` drops across the 20 kOhm series resistor and the switch, and it leaves the floating pair. The high-gain stage feeds the floating pair with 4.2 uA in place of 10 uA (DR-20), so the pair's 1/gm at 125 C is about 21 kOhm and the same current moves ``gp - gn`` by about 3.8 mV, against about 1.6 mV before.

Attempt 1: 10 kOhm series resistors
-----------------------------------

``XRGP`` and ``XRGN`` at L = 9.57 um. ``readback`` 4.1 to 6.1 mV and ``readback_vss`` 3.1 to 4.8 mV at tt, ss_cold and ff_hot (``signoff sim signoff/troughfree.toml testmodes --corner ff_hot,tt,ss_cold --samples 0``, on a copy with only ``spice/tfb_ctrl.spice`` changed). Still missed at ff_hot.

Attempt 2: 5 kOhm series resistors
----------------------------------

``XRGP`` and ``XRGN`` at L = 4.78 um. ``readback`` 3.8 to 5.5 mV and ``readback_vss`` 2.8 to 4.2 mV, same command. Still missed at ff_hot.

Neither was kept. The series resistors keep the bus's 100 pF off ``gp`` while the loop runs in the gate-monitor mode, and no bench checks the loop's stability with a smaller resistor there. What remains after both is the floating pair's shift, which only a larger feed (against the DC gain at ff_hot, DR-20) or a buffer on each bus line removes. The four rows stay open.

Attempt 3: a buffer on each bus line
------------------------------------

``tfb_busbuf`` drives each bus line from a five-transistor OTA in unity gain, which runs only in the gate-monitor mode. The gp buffer has a low-threshold NMOS pair and the gn buffer a low-threshold PMOS pair, and each mirror is sized so that its diode sits near the gate that it follows, because the OTA's gain is only about 30. Each OTA senses the bus beyond the transmission gate, so the gate is inside its loop, and each input reaches ``gp`` or ``gn`` through a minimum sampling switch, so the loop's nodes see about 1 fF each in normal mode. The 20 kOhm resistors are gone. The gn buffer runs at 6 uA against 10 uA, so its lower transconductance turns the smaller ``gn`` load current into an error near the gp buffer's, and the two cancel in the difference.

``readback`` reads 0.28 to 0.92 mV and ``readback_vss`` 0.21 to 0.88 mV at the five corners (``signoff sim signoff/troughfree.toml testmodes --corner tt,ss_cold,ss_hot,ff_hot,ss_cold_low --samples 0``, commit ea6af2c), and the register-driven rows read 0.49 and 0.60 mV at ff_hot. Five mismatch samples at tt put the sigma of the read-back error at about 2.9 mV (signed errors +2.91, -1.90, -0.23, -4.88 and -2.37 mV, ``--corner tt --samples 5``). That is an estimate from five samples. A review then found the gn buffer's pair in triode at fs, 125 C (5.93 mV at fs, 1.98 V, 125 C). With its well on vdd and both buffers at L = 4 um or more, the read-back reads 0.72 mV there and 0.04 to 1.96 mV over 30 samples at tt, and the read-back rows now hold 30 samples at tt (see *Entering the gate-monitor mode* in the design notes). The four rows are met and leave ``signoff/pending``.
