# Tests of the model bench's loop fit and small-signal readings

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import loop_fit  # noqa: E402

# The loop deck's grid, 40 points a decade from 1 Hz to 1 GHz
FREQUENCY = np.logspace(0, 9, 361)
KNOWN = {"gbw_hz": 9.9e6, "zero_hz": 14.9e6, "pair_hz": 21.8e6, "damping": 0.66, "delay_s": 4.0e-9}


def test_fit_recovers_known_loop():
    found = loop_fit.fit_loop(FREQUENCY, loop_fit.loop_shape(FREQUENCY, **KNOWN))
    for name, value in KNOWN.items():
        assert found[name] == pytest.approx(value, rel=1e-3), name
    assert found["rms"] < 1e-4


def test_fit_recovers_slower_loop():
    # A loop with its pair nearer the crossover and less damped, as at ss_cold with IQ raised
    known = dict(KNOWN, gbw_hz=9.7e6, zero_hz=9.2e6, pair_hz=18.5e6, damping=0.5, delay_s=3.7e-9)
    found = loop_fit.fit_loop(FREQUENCY, loop_fit.loop_shape(FREQUENCY, **known))
    for name, value in known.items():
        assert found[name] == pytest.approx(value, rel=1e-3), name


def test_fit_reports_shape_it_cannot_follow():
    # A doublet at 1 MHz is outside the shape, and the fit says so by its residual
    s = 2j * np.pi * FREQUENCY
    doublet = (1 + s / (2 * np.pi * 1.0e6)) / (1 + s / (2 * np.pi * 0.7e6))
    found = loop_fit.fit_loop(FREQUENCY, loop_fit.loop_shape(FREQUENCY, **KNOWN) * doublet)
    assert found["rms"] > 0.01


def test_fit_refuses_short_record():
    with pytest.raises(SystemExit):
        loop_fit.fit_loop(FREQUENCY[:100], loop_fit.loop_shape(FREQUENCY[:100], **KNOWN))


# The AC deck's grid, 20 points a decade from 1 kHz to 100 MHz
AC_FREQUENCY = np.logspace(3, 8, 101)


def iq_record(beta, tau, iq, static=0.0, load_ohm=5e3, load_f=20e-12):
    # out at 1 V, and the vddo current that gives IQ the slow mode plus half the load current
    s = 2j * np.pi * AC_FREQUENCY
    out = np.ones_like(s)
    load = out / load_ohm + s * load_f * out
    vddo = (static - beta * iq * s * tau / (1 + s * tau)) * out + 0.5 * load
    return out, vddo


def test_iq_mode_recovered():
    out, vddo = iq_record(5.3, 104e-9, 124.7e-6, static=2e-5)
    found = loop_fit.iq_mode(AC_FREQUENCY, out, vddo, 124.7e-6, 5e3, 20e-12)
    assert found["beta_per_v"] == pytest.approx(5.3, rel=0.01)
    assert found["tau_s"] == pytest.approx(104e-9, rel=0.01)
    assert found["static_a_per_v"] == pytest.approx(2e-5, rel=0.01)


def test_iq_mode_refuses_time_constant_off_the_grid():
    out, vddo = iq_record(5.0, 1e-3, 100e-6)
    with pytest.raises(SystemExit):
        loop_fit.iq_mode(AC_FREQUENCY, out, vddo, 100e-6, 5e3, 20e-12)


def test_input_capacitance():
    # 1 V through 1 kOhm into 5 pF
    s = 2j * np.pi * AC_FREQUENCY
    pin = 1 / (1 + s * 1e3 * 5e-12)
    assert loop_fit.input_capacitance(AC_FREQUENCY, pin, 1e3) == pytest.approx(5e-12, rel=1e-6)
