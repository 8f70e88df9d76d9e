#!/usr/bin/env python3
# Datasheet plots from a sign-off run

import argparse
import csv
import math
import re
import sys
from collections import defaultdict
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from step_settle import split_steps  # noqa: E402
from thd_fft import whole_period_record  # noqa: E402
from wrdata import fail, progress, read_table  # noqa: E402

WHERE = re.compile(r"^(\w+) temp=(-?[\d.]+) sample \d+$")
SAMPLE = re.compile(r"^(\w+) sample (\d+)$")
SIZE = (6.0, 3.6)
DPI = 90


def parse_arguments():
    parser = argparse.ArgumentParser(description="Plot the datasheet's curves from a signoff run")
    parser.add_argument("run", help="the run's folder, such as build/signoff/troughfree")
    parser.add_argument("out", help="folder for the PNG files")
    parser.add_argument("--wave", help="run folder whose offset bench wrote offset.dat, default the run itself")
    return parser.parse_args()


def save(figure, path, run):
    # Name the generator and the run in the PNG's text chunks
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, metadata={"Software": "doc/plot_datasheet.py", "Source": f"signoff run folder {run.name}"})
    plt.close(figure)
    progress(f"wrote {path}")


def label_pair(top, bottom, top_label, bottom_label, x_label):
    top.set_ylabel(top_label)
    bottom.set_ylabel(bottom_label)
    bottom.set_xlabel(x_label)
    top.legend(fontsize=8)
    top.grid(alpha=0.3)
    bottom.grid(alpha=0.3)


def record(path, columns):
    if not path.is_file():
        fail(f"{path} is missing")
    return read_table(path, columns)


def plot_iq(run, out):
    # Gather the mismatch samples of the iq row
    samples = defaultdict(list)
    with open(run / "spec/values.csv", newline="") as stream:
        for row in csv.DictReader(stream):
            if row["row"] == "iq" and (match := WHERE.match(row["where"])):
                samples[match[1], float(match[2])].append(float(row["value"]))
    if not samples:
        fail(f"{run}/spec/values.csv has no iq samples")

    figure, axis = plt.subplots(figsize=SIZE)
    for corner in sorted({corner for corner, _ in samples}):
        temps = sorted(temp for name, temp in samples if name == corner)
        values = [np.array(samples[corner, temp]) for temp in temps]
        means = np.array([value.mean() for value in values])
        low = means - np.array([value.min() for value in values])
        high = np.array([value.max() for value in values]) - means
        axis.errorbar(temps, means, yerr=[low, high], capsize=4, marker="o",
                      label=f"{corner}, {len(values[0])} samples")
    axis.axhline(50, color="grey", linestyle="--")
    axis.axhline(200, color="grey", linestyle="--")
    axis.set_xlabel("Temperature (C)")
    axis.set_ylabel("Output-stage IQ (uA)")
    axis.set_ylim(0, 250)
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    save(figure, out / "iq_temperature.png", run)


def plot_loop(run, out):
    figure, (gain, phase) = plt.subplots(2, 1, figsize=(6.0, 5.0), sharex=True)
    folders = sorted(path for path in (run / "spec/loop").iterdir() if path.is_dir())
    if not folders:
        fail(f"{run}/spec/loop has no runs")
    for folder in folders:
        frequency, gain_db, phase_deg = record(folder / "loop.dat", 3).T
        gain.semilogx(frequency, gain_db, label=folder.name)
        phase.semilogx(frequency, phase_deg, label=folder.name)
    gain.axhline(0, color="grey", linewidth=0.8)
    phase.axhline(-130, color="grey", linestyle="--", linewidth=0.8)
    label_pair(gain, phase, "Loop gain (dB)", "Phase (deg)", "Frequency (Hz)")
    phase.set_xlim(1e3, 1e9)
    phase.set_ylim(-270, 0)
    save(figure, out / "loop_gain.png", run)


def plot_thd(run, out, corner, f0=100e3):
    time, output = record(run / f"spec/thd/{corner}/thd.dat", 2).T
    periods, samples = whole_period_record(time, f0)
    amplitude = 2.0 * np.abs(np.fft.rfft(output[:samples] - output[:samples].mean())) / samples
    frequency = np.arange(len(amplitude)) * f0 / periods
    dbc = 20 * np.log10(np.maximum(amplitude, 1e-12) / amplitude[periods])

    figure, axis = plt.subplots(figsize=SIZE)
    shown = frequency <= 1e6
    axis.plot(frequency[shown] / 1e3, dbc[shown], linewidth=0.8)
    harmonics = periods * np.arange(2, 10)
    axis.plot(frequency[harmonics] / 1e3, dbc[harmonics], "o", markersize=4, label="harmonics")
    axis.set_xlabel("Frequency (kHz)")
    axis.set_ylabel("Level (dBc)")
    axis.set_title(f"0.4 Vpp at 100 kHz into 1 kOhm and 20 pF, {corner}", fontsize=9)
    axis.set_ylim(-140, 5)
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    save(figure, out / "thd_spectrum.png", run)


def plot_startup(run, out):
    figure, (voltage, current) = plt.subplots(2, 1, figsize=(6.0, 5.0), sharex=True)
    folders = sorted(path for path in (run / "spec/startup").glob("*_trise_1u") if "chop" not in path.name)
    if not folders:
        fail(f"{run}/spec/startup has no 1 us ramp")
    for folder in folders:
        time, output, source, ivddo, _ = record(folder / "startup.dat", 5).T
        corner = folder.name.removesuffix("_trise_1u")
        shown = time <= 3e-6
        voltage.plot(time[shown] * 1e6, output[shown], label=corner)
        current.plot(time[shown] * 1e6, ivddo[shown] * 1e6, label=corner)
    voltage.plot(time[shown] * 1e6, source[shown], color="grey", linestyle="--", label="in")
    label_pair(voltage, current, "out (V)", "vddo current (uA)", "Time from the start of the 1 us ramp (us)")
    save(figure, out / "startup.png", run)


def plot_step(run, out):
    # The step up and the step back down, each against its own final value
    folder = run / "spec/model/tt"
    figure, axes = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    for name, label in (("step.dat", "transistors, extracted core"), ("model_step.dat", "model")):
        time, source, output = record(folder / name, 3).T
        for axis, window, title in zip(axes, split_steps(time, source), ("Step up", "Step back down")):
            t, s, o = time[window], source[window], output[window]
            start = t[np.argmax(np.abs(s - s[0]) > 0.025)]
            shown = (t >= start - 20e-9) & (t <= start + 200e-9)
            axis.plot((t[shown] - start) * 1e9, (o[shown] - o[-1]) * 1e3, label=label)
            axis.set_title(title, fontsize=9)
    for axis in axes:
        axis.axhspan(-1, 1, color="grey", alpha=0.2, label="1 mV band")
        axis.set_xlabel("Time from the input edge (ns)")
        axis.set_ylim(-8, 8)
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("out - final value (mV)")
    axes[1].legend(fontsize=7)
    save(figure, out / "model_step.png", run)


def plot_offset(run, out):
    # Gather each sample's held and chopped offsets
    found = defaultdict(dict)
    with open(run / "spec/values.csv", newline="") as stream:
        for row in csv.DictReader(stream):
            if row["row"] == "chop_offset" and (match := SAMPLE.match(row["where"])):
                found[match[1]][int(match[2])] = float(row["value"]) / 1e3
    if not found:
        fail(f"{run}/spec/values.csv has no chop_offset samples")
    held = defaultdict(dict)
    for folder in sorted((run / "spec/offset").iterdir()):
        log = folder / "run.log"
        match = re.match(r"^(\w+?)_sample_(\d+)$", folder.name)
        if not match or not log.is_file():
            continue
        text = log.read_text(errors="replace")
        values = dict(re.findall(r"^(offset_[ab]_mv) = (\S+)$", text, re.M))
        if len(values) != 2:
            fail(f"{log} lacks the held offsets")
        held[match[1]][int(match[2])] = (float(values["offset_a_mv"]), float(values["offset_b_mv"]))

    figure, axis = plt.subplots(figsize=SIZE)
    for number, corner in enumerate(sorted(found)):
        samples = sorted(found[corner])
        x = np.array(samples) + 0.15 * number
        if corner in held:
            axis.plot(x, [held[corner][sample][0] for sample in samples], "v", markersize=3, color=f"C{number}", alpha=0.5)
            axis.plot(x, [held[corner][sample][1] for sample in samples], "^", markersize=3, color=f"C{number}", alpha=0.5)
        axis.plot(x, [found[corner][sample] for sample in samples], "o", markersize=4, color=f"C{number}", label=corner)
    axis.axhspan(-0.1, 0.1, color="grey", alpha=0.2, label="100 uV")
    axis.set_xlabel("Mismatch sample")
    axis.set_ylabel("out - in (mV)")
    axis.set_title("held in state A (down) and B (up), chopped mean (dots)", fontsize=9)
    axis.legend(fontsize=7, ncol=3)
    axis.grid(alpha=0.3)
    save(figure, out / "chop_offset.png", run)


def plot_chop_wave(run, out, folder_name="tt_sample_1"):
    folder = run / "spec/offset" / folder_name
    time, output, source, state = record(folder / "offset.dat", 4).T
    shown = (time >= 5e-6) & (time <= 8e-6)
    figure, (voltage, divider) = plt.subplots(2, 1, figsize=(6.0, 4.4), sharex=True, height_ratios=[3, 1])
    voltage.plot(time[shown] * 1e6, (source[shown] - 1.0) * 1e3, linewidth=0.6, color="grey", label="in pin - 1.0 V")
    voltage.plot(time[shown] * 1e6, (output[shown] - 1.0) * 1e3, linewidth=0.9, label="out - 1.0 V")
    voltage.set_ylim(-8, 8)
    divider.plot(time[shown] * 1e6, state[shown], linewidth=0.8, color="C1", label="divider state q")
    label_pair(voltage, divider, "Voltage (mV)", "q (V)", "Time (us)")
    voltage.set_title(f"chclk at 2 MHz, {folder_name.replace('_', ' ')}", fontsize=9)
    save(figure, out / "chop_wave.png", run)


def worst_thd_corner(run):
    with open(run / "spec/values.csv", newline="") as stream:
        rows = [row for row in csv.DictReader(stream) if row["row"] == "thd"]
    if not rows:
        fail(f"{run}/spec/values.csv has no thd row")
    worst = max(rows, key=lambda row: float(row["value"]))
    if not math.isfinite(float(worst["value"])):
        fail("the worst THD is not a number")
    return worst["where"].split()[0]


def main():
    arguments = parse_arguments()
    run, out = Path(arguments.run), Path(arguments.out)
    if not (run / "spec/values.csv").is_file():
        fail(f"{run} holds no spec/values.csv; run signoff first")
    plot_iq(run, out)
    plot_loop(run, out)
    plot_thd(run, out, worst_thd_corner(run))
    plot_startup(run, out)
    plot_step(run, out)
    plot_offset(run, out)
    plot_chop_wave(Path(arguments.wave) if arguments.wave else run, out)


if __name__ == "__main__":
    main()
