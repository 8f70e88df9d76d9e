#!/usr/bin/env python3
# Model parameters from block runs, and the model's step against the transistors'

import math
import os
import re
import subprocess
from pathlib import Path

from step_settle import settle_time, split_steps
from wrdata import fail, progress, read_table

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
DECKS = ["loop", "drive", "powerdown", "offset", "model_modes", "model_slew", "model_swing", "model_step"]
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)
SPICE_ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|error:|simulation\(s\) aborted|Timestep too small", re.M)


def settle_error_pct(model_s, transistor_s):
    if transistor_s <= 0:
        fail(f"transistor settling time is {transistor_s * 1e9:g} ns")
    return abs(model_s - transistor_s) / transistor_s * 100


def compose(deck, header, netlist):
    # Put the corner's header and the cells after the title line
    title, body = (BENCHES / f"{deck}.sp").read_text().split("\n", 1)
    body = body.replace("$ROOT", str(ROOT))
    if ".control\n" not in body:
        fail(f"{deck}.sp has no control block to set one thread in")
    body = body.replace(".control\n", ".control\nset num_threads=1\n", 1)
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


def simulate(deck, folder, header, netlist):
    progress(f"running {deck}")
    path = folder / f"{deck}.sp"
    path.write_text(compose(deck, header, netlist))
    log = folder / f"{deck}.log"
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0 or (error := SPICE_ERROR.search(text)):
        fail(f"{deck} failed (exit {done.returncode}): {error[0] if done.returncode == 0 else 'see ' + str(log)}")
    figures = {}
    for name, value in FIGURE.findall(text):
        try:
            figures[name] = float(value)
        except ValueError:
            fail(f"{deck} printed {name} = {value}, which is not a number")
        if not math.isfinite(figures[name]):
            fail(f"{deck} printed {name} = {value}")
    return figures


def need(figures, deck, name):
    if name not in figures.get(deck, {}):
        fail(f"{deck} printed no {name}")
    return figures[deck][name]


def parameters(figures, vdd):
    return {
        "VDD_V": ("the corner's supply", vdd),
        "UGF_HZ": ("loop", need(figures, "loop", "ugf_mhz") * 1e6),
        "POLE2_HZ": ("loop", need(figures, "loop", "pole2_mhz") * 1e6),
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
    figures = {deck: simulate(deck, folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]) for deck in DECKS}

    # Write the model's parameters
    found = parameters(figures, vdd)
    lines = [f"localparam real {name} = {value:.6e};  // {run}" for name, (run, value) in found.items()]
    (folder / "model_params.svh").write_text("\n".join(lines) + "\n")
    progress("wrote model_params.svh")

    # Step both up and down, and compare
    step_model(folder)
    transistor = settle_both(folder / "step.dat")
    model = settle_both(folder / "model_step.dat")
    errors = [settle_error_pct(m, t) for m, t in zip(model, transistor)]

    print(f"ugf_mhz = {found['UGF_HZ'][1] / 1e6:.4f}")
    print(f"pole2_mhz = {found['POLE2_HZ'][1] / 1e6:.4f}")
    print(f"slew_rise_v_per_us = {found['SLEW_RISE_V_PER_US'][1]:.4f}")
    print(f"slew_fall_v_per_us = {found['SLEW_FALL_V_PER_US'][1]:.4f}")
    print(f"idd_normal_ua = {found['IDD_NORMAL_A'][1] * 1e6:.3f}")
    print(f"offset_a_mv = {found['OFFSET_A_V'][1] * 1e3:.4f}")
    print(f"offset_b_mv = {found['OFFSET_B_V'][1] * 1e3:.4f}")
    print(f"chop_offset_uv = {found['CHOP_MEAN_V'][1] * 1e6:.2f}")
    for direction, t, m, e in zip(("rise", "fall"), transistor, model, errors):
        print(f"settle_{direction}_transistor_ns = {t * 1e9:.3f}")
        print(f"settle_{direction}_model_ns = {m * 1e9:.3f}")
        print(f"settle_{direction}_error_pct = {e:.3f}")
    print(f"settle_error_pct = {max(errors):.3f}")


if __name__ == "__main__":
    main()
