#!/usr/bin/env python3
# Readings of the model bench's small-signal records: the loop's shape, the IQ mode and the input capacitance

import numpy as np

from wrdata import fail, read_table

# The loop is fitted where it sets the step: from a decade below the crossover to where its
# gain is about 20 dB down. Below the window the loop is an integrator; above it, the delay
# stands for the poles that add phase faster than one pole does.
FIT_LOW_HZ = 1e5
FIT_HIGH_HZ = 6e7
FIT_STEPS = 200

# The IQ mode is read below the loop's crossover, where the gates follow the output slowly.
IQ_HIGH_HZ = 3e6
IQ_TAU_GRID_S = np.geomspace(1e-9, 1e-5, 2001)


def loop_shape(frequency, gbw_hz, zero_hz, pair_hz, damping, delay_s):
    # L(s) = wgbw / s * (1 + s / wz) * wn^2 / (s^2 + 2 zeta wn s + wn^2) * exp(-s td)
    s = 2j * np.pi * np.asarray(frequency)
    wn = 2 * np.pi * pair_hz
    return (2 * np.pi * gbw_hz / s * (1 + s / (2 * np.pi * zero_hz))
            * wn ** 2 / (s * s + 2 * damping * wn * s + wn ** 2) * np.exp(-s * delay_s))


def read_loop(path):
    # Loop gain in dB and phase in degrees, as the loop deck writes them
    frequency, gain_db, phase_deg = read_table(path, 3).T
    return frequency, 10 ** (gain_db / 20) * np.exp(1j * np.deg2rad(phase_deg))


def _unpack(x):
    gbw, zero, pair, delay = np.exp(x[:4])
    return gbw, zero, pair, x[4], delay


def _residual(x, frequency, loop):
    # Log of the ratio: its real part is the gain error in nepers, its imaginary part the phase error in radians
    ratio = np.log(loop_shape(frequency, *_unpack(x)) / loop)
    return np.concatenate([ratio.real, ratio.imag])


def fit_loop(frequency, loop):
    # Fit the loop's shape by damped Gauss-Newton steps on the log of the gain
    window = (frequency >= FIT_LOW_HZ) & (frequency <= FIT_HIGH_HZ)
    if np.count_nonzero(window) < 20:
        fail(f"the loop record has only {np.count_nonzero(window)} points from {FIT_LOW_HZ:g} to {FIT_HIGH_HZ:g} Hz")
    frequency, loop = frequency[window], loop[window]

    # Start from an integrator with its crossover, and a pole pair an octave above it
    gbw = float(np.median(np.abs(loop[:5]) * frequency[:5]))
    x = np.array([np.log(gbw), np.log(gbw), np.log(2 * gbw), np.log(3e-9), 0.7])
    residual = _residual(x, frequency, loop)
    damping = 1e-3
    for _ in range(FIT_STEPS):
        jacobian = np.empty((residual.size, x.size))
        for column in range(x.size):
            nudge = np.zeros(x.size)
            nudge[column] = 1e-6
            jacobian[:, column] = (_residual(x + nudge, frequency, loop) - residual) / 1e-6
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ residual
        while True:
            step = np.linalg.solve(normal + damping * np.diag(np.diag(normal)), -gradient)
            trial = _residual(x + step, frequency, loop)
            if np.all(np.isfinite(trial)) and trial @ trial < residual @ residual:
                x, residual = x + step, trial
                damping /= 3
                break
            damping *= 5
            if damping > 1e12:
                break
        if damping > 1e12 or np.max(np.abs(step)) < 1e-9:
            break

    gbw, zero, pair, zeta, delay = _unpack(x)
    rms = float(np.sqrt(np.mean(residual ** 2)))
    if not all(np.isfinite([gbw, zero, pair, zeta, delay, rms])) or zeta <= 0:
        fail(f"the loop fit did not converge (damping {zeta:g}, rms {rms:g})")
    return {"gbw_hz": gbw, "zero_hz": zero, "pair_hz": pair, "damping": zeta, "delay_s": delay, "rms": rms}


def read_ac(path):
    # Frequency, then the real and imaginary parts of v(in), v(out) and the vddo current
    table = read_table(path, 7)
    frequency = table[:, 0]
    return frequency, table[:, 1] + 1j * table[:, 2], table[:, 3] + 1j * table[:, 4], table[:, 5] + 1j * table[:, 6]


def input_capacitance(frequency, pin, source_ohm, at_hz=1e6):
    # The source drives 1 V through source_ohm into the pin's admittance
    admittance = (1 - pin) / (source_ohm * pin)
    return float(np.interp(at_hz, frequency, admittance.imag / (2 * np.pi * frequency)))


def iq_mode(frequency, out, vddo_current, iq, load_ohm, load_f):
    # IQ's response to the output, a static part plus a high-pass of the slow mode:
    # iq(s) / out(s) = a - beta * IQ * s tau / (1 + s tau)
    # The vddo current is MPO's, and IQ moves as the mean of MPO and MNO, so half the load
    # current is taken off it.
    window = frequency <= IQ_HIGH_HZ
    if np.count_nonzero(window) < 20:
        fail(f"the AC record has only {np.count_nonzero(window)} points up to {IQ_HIGH_HZ:g} Hz")
    frequency, out, vddo_current = frequency[window], out[window], vddo_current[window]
    load = out / load_ohm + 2j * np.pi * frequency * load_f * out
    response = (vddo_current - 0.5 * load) / out
    target = np.concatenate([response.real, response.imag])
    best = None
    for tau in IQ_TAU_GRID_S:
        s = 2j * np.pi * frequency * tau
        columns = np.stack([np.ones_like(s), s / (1 + s)], axis=1)
        basis = np.concatenate([columns.real, columns.imag])
        coefficients = np.linalg.lstsq(basis, target, rcond=None)[0]
        error = float(np.sqrt(np.mean((basis @ coefficients - target) ** 2)))
        if best is None or error < best[0]:
            best = (error, tau, coefficients)
    error, tau, (static, highpass) = best
    if tau in (IQ_TAU_GRID_S[0], IQ_TAU_GRID_S[-1]):
        fail(f"the IQ mode's time constant {tau:g} s is at the edge of the search")
    return {"beta_per_v": -highpass / iq, "tau_s": tau, "static_a_per_v": static,
            "rms": error / float(np.sqrt(np.mean(target ** 2)))}
