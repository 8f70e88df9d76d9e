#!/usr/bin/env python3
# Model parameters from block runs, and the model's step against the transistors'

import math
import os
import re
import subprocess
from pathlib import Path

import loop_fit
from step_settle import settle_time, split_steps
from wrdata import fail, progress, read_table

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"

# Each run: its name, its deck and the deck parameters it sets
# The loop is read again with 1 uA across the floating pair each way, which moves IQ by
# about -15 and +22 % at tt, the size of the swing that a 50 mV step leaves behind.
RUNS = [
    ("loop", "loop", {}),
    ("loop_iq_low", "loop", {"ifloat": "-1u"}),
    ("loop_iq_high", "loop", {"ifloat": "1u"}),
    ("drive", "drive", {}),
    ("powerdown", "powerdown", {}),
    ("offset", "offset", {}),
    ("model_modes", "model_modes", {}),
    ("model_slew", "model_slew", {}),
    ("model_swing", "model_swing", {}),
    ("model_ac", "model_ac", {}),
    ("model_step", "model_step", {}),
]

# The transistor bench's source and load, which the model is given too
SOURCE_OHM = 1e3
LOAD_OHM = 5e3
LOAD_F = 20e-12
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)
SPICE_ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|error:|simulation\(s\) aborted|Timestep too small", re.M)


def settle_error_pct(model_s, transistor_s):
    if transistor_s <= 0:
        fail(f"transistor settling time is {transistor_s * 1e9:g} ns")
    return abs(model_s - transistor_s) / transistor_s * 100


def set_parameter(body, deck, name, value):
    # Set a parameter on the deck's first .param line
    pattern = re.compile(rf"^(\.param\b.*\s){name}=\S+", re.M)
    if not pattern.search(body):
        fail(f"{deck}.sp has no parameter {name} on a .param line")
    return pattern.sub(rf"\g<1>{name}={value}", body, count=1)


def compose(deck, header, netlist, run=None, settings=None):
    # Put the corner's header and the cells after the title line
    title, body = (BENCHES / f"{deck}.sp").read_text().split("\n", 1)
    body = body.replace("$ROOT", str(ROOT))
    if ".control\n" not in body:
        fail(f"{deck}.sp has no control block to set one thread in")
    body = body.replace(".control\n", ".control\nset num_threads=1\n", 1)
    for name, value in (settings or {}).items():
        body = set_parameter(body, deck, name, value)
    # A run of a deck under another name writes its records under that name
    if run and run != deck:
        body = re.sub(r"^(wrdata )\S+\.dat", rf"\g<1>{run}.dat", body, flags=re.M)
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


def simulate(run, deck, settings, folder, header, netlist):
    progress(f"running {run}")
    path = folder / f"{run}.sp"
    path.write_text(compose(deck, header, netlist, run, settings))
    log = folder / f"{run}.log"
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0 or (error := SPICE_ERROR.search(text)):
        fail(f"{run} failed (exit {done.returncode}): {error[0] if done.returncode == 0 else 'see ' + str(log)}")
    figures = {}
    for name, value in FIGURE.findall(text):
        try:
            figures[name] = float(value)
        except ValueError:
            fail(f"{run} printed {name} = {value}, which is not a number")
        if not math.isfinite(figures[name]):
            fail(f"{run} printed {name} = {value}")
    return figures


def need(figures, deck, name):
    if name not in figures.get(deck, {}):
        fail(f"{deck} printed no {name}")
    return figures[deck][name]


def readings(figures, folder):
    # Fit the loop records and read the small-signal record
    found = {}
    for run in ("loop", "loop_iq_low", "loop_iq_high"):
        found[run] = loop_fit.fit_loop(*loop_fit.read_loop(folder / f"{run}.dat"))
        progress(f"{run}: " + ", ".join(f"{key} {value:.4g}" for key, value in found[run].items()))
    frequency, pin, out, vddo_current = loop_fit.read_ac(folder / "model_ac.dat")
    iq = need(figures, "model_ac", "iq_ua") * 1e-6
    found["iq_mode"] = loop_fit.iq_mode(frequency, out, vddo_current, iq, LOAD_OHM, LOAD_F)
    found["in_cap_f"] = loop_fit.input_capacitance(frequency, pin, SOURCE_OHM)
    return found


def loop_figures(fit, run, suffix=""):
    return {
        f"GBW{suffix}_HZ": (f"{run}, fitted", fit["gbw_hz"]),
        f"ZERO{suffix}_HZ": (f"{run}, fitted", fit["zero_hz"]),
        f"PAIR{suffix}_HZ": (f"{run}, fitted", fit["pair_hz"]),
        f"PAIR_DAMPING{suffix}": (f"{run}, fitted", fit["damping"]),
    }


def parameters(figures, found, vdd):
    iq = need(figures, "loop", "iq_ua")
    mode = found["iq_mode"]
    return {
        "VDD_V": ("the corner's supply", vdd),
        **loop_figures(found["loop"], "loop"),
        "DELAY_NS": ("loop, fitted", found["loop"]["delay_s"] * 1e9),
        "IQ_LOW_RATIO": ("loop_iq_low", need(figures, "loop_iq_low", "iq_ua") / iq),
        **loop_figures(found["loop_iq_low"], "loop_iq_low", "_IQ_LOW"),
        "IQ_HIGH_RATIO": ("loop_iq_high", need(figures, "loop_iq_high", "iq_ua") / iq),
        **loop_figures(found["loop_iq_high"], "loop_iq_high", "_IQ_HIGH"),
        "IQ_MODE_PER_V": ("model_ac, fitted", mode["beta_per_v"]),
        "IQ_MODE_TAU_NS": ("model_ac, fitted", mode["tau_s"] * 1e9),
        "IN_CAP_F": ("model_ac", found["in_cap_f"]),
        "SOURCE_OHM": ("the transistor bench's source", SOURCE_OHM),
        "SLEW_RISE_V_PER_US": ("model_slew", need(figures, "model_slew", "slew_rise_v_per_us")),
        "SLEW_FALL_V_PER_US": ("model_slew", need(figures, "model_slew", "slew_fall_v_per_us")),
        "OFFSET_A_V": ("offset", need(figures, "offset", "offset_a_mv") * 1e-3),
        "OFFSET_B_V": ("offset", need(figures, "offset", "offset_b_mv") * 1e-3),
        "CHOP_MEAN_V": ("offset", need(figures, "offset", "chop_offset_uv") * 1e-6),
        "OUT_LOW_V": ("model_swing", need(figures, "model_swing", "out_low_v")),
        "OUT_HIGH_DROP_V": ("model_swing", vdd - need(figures, "model_swing", "out_high_v")),
        "SOURCE_MAX_A": ("drive", need(figures, "drive", "source_ma") * 1e-3),
        "SINK_MAX_A": ("drive", need(figures, "drive", "sink_ma") * 1e-3),
        "IDD_NORMAL_A": ("model_modes", need(figures, "model_modes", "idd_normal_ua") * 1e-6),
        "IDD_POWERDOWN_A": ("powerdown", need(figures, "powerdown", "idd_na") * 1e-9),
        "IDD_IQMON_A": ("model_modes", need(figures, "model_modes", "idd_iqmon_ua") * 1e-6),
        "IDD_VGMON_A": ("model_modes", need(figures, "model_modes", "idd_vgmon_ua") * 1e-6),
        "IATEST_A": ("model_modes", need(figures, "model_modes", "atest_ua") * 1e-6),
        "GATE_P_V": ("model_modes", need(figures, "model_modes", "tbus_p_v")),
        "GATE_N_V": ("model_modes", need(figures, "model_modes", "tbus_n_v")),
    }


def step_model(folder):
    progress("stepping the model in Icarus")
    build = subprocess.run(
        ["iverilog", "-g2012", "-I", str(folder), "-o", str(folder / "model_step.vvp"),
         str(ROOT / "model/tfb_buffer_model.sv"), str(BENCHES / "model_step_tb.sv")],
        capture_output=True, text=True)
    if build.returncode != 0:
        fail(f"iverilog failed: {build.stderr.strip()}")
    run = subprocess.run(["vvp", "-n", "model_step.vvp"], cwd=folder, capture_output=True, text=True)
    (folder / "model_step.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "wrote" not in run.stdout:
        fail(f"vvp failed (exit {run.returncode}), see {folder / 'model_step.log'}")


def settle_both(path):
    # Settling times after the step up and the step back down
    time, source, output = read_table(path, 3).T
    up, down = split_steps(time, source)
    return settle_time(time[up], source[up], output[up]), settle_time(time[down], source[down], output[down])


def main():
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        if not os.environ.get(name):
            fail(f"{name} is not set")
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])

    # Run the blocks
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    figures = {run: simulate(run, deck, settings, folder, header, netlist) for run, deck, settings in RUNS}

    # Write the model's parameters
    found = readings(figures, folder)
    values = parameters(figures, found, vdd)
    lines = [f"localparam real {name} = {value:.6e};  // {run}" for name, (run, value) in values.items()]
    (folder / "model_params.svh").write_text("\n".join(lines) + "\n")
    progress("wrote model_params.svh")

    # Step both up and down, and compare
    step_model(folder)
    transistor = settle_both(folder / "step.dat")
    model = settle_both(folder / "model_step.dat")
    errors = [settle_error_pct(m, t) for m, t in zip(model, transistor)]

    print(f"ugf_mhz = {need(figures, 'loop', 'ugf_mhz'):.4f}")
    for name in ("GBW_HZ", "ZERO_HZ", "PAIR_HZ"):
        print(f"{name.lower().replace('_hz', '_mhz')} = {values[name][1] / 1e6:.4f}")
    print(f"pair_damping = {values['PAIR_DAMPING'][1]:.4f}")
    print(f"delay_ns = {values['DELAY_NS'][1]:.4f}")
    print(f"loop_fit_rms = {max(found[run]['rms'] for run in ('loop', 'loop_iq_low', 'loop_iq_high')):.5f}")
    print(f"iq_mode_per_v = {values['IQ_MODE_PER_V'][1]:.4f}")
    print(f"iq_mode_tau_ns = {values['IQ_MODE_TAU_NS'][1]:.3f}")
    print(f"in_cap_pf = {values['IN_CAP_F'][1] * 1e12:.4f}")
    print(f"slew_rise_v_per_us = {values['SLEW_RISE_V_PER_US'][1]:.4f}")
    print(f"slew_fall_v_per_us = {values['SLEW_FALL_V_PER_US'][1]:.4f}")
    print(f"idd_normal_ua = {values['IDD_NORMAL_A'][1] * 1e6:.3f}")
    print(f"offset_a_mv = {values['OFFSET_A_V'][1] * 1e3:.4f}")
    print(f"offset_b_mv = {values['OFFSET_B_V'][1] * 1e3:.4f}")
    print(f"chop_offset_uv = {values['CHOP_MEAN_V'][1] * 1e6:.2f}")
    for direction, t, m, e in zip(("rise", "fall"), transistor, model, errors):
        print(f"settle_{direction}_transistor_ns = {t * 1e9:.3f}")
        print(f"settle_{direction}_model_ns = {m * 1e9:.3f}")
        print(f"settle_{direction}_error_pct = {e:.3f}")
    print(f"settle_error_pct = {max(errors):.3f}")


if __name__ == "__main__":
    main()
