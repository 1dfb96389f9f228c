"""Writes the datasheet's curves (doc/datasheet_*.png) from the folder of one signoff run.

Usage: python3 scripts/datasheet_plots.py build/signoff/chacyra
"""

import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from meas import endpoint, linearity, waveform  # noqa: E402

sys.path.insert(0, os.path.join(ROOT, "bench"))
import settle_post  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
VDD = {"tt": 1.8, "ss_cold": 1.62, "ff_hot": 1.98}
VREF = 0.5
LSB = 2 * VREF / 1024
SIZE = (5.0, 3.2)


def run_folder(run, bench, corner):
    folder = os.path.join(run, "spec", bench, corner)
    if not os.path.isdir(folder):
        raise SystemExit(f"no run of {bench} at {corner} in {run}")
    return folder


def figures(path):
    found = {}
    with open(path) as handle:
        for line in handle:
            match = re.match(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
            if match:
                found[match.group(1)] = float(match.group(2))
    return found


def save(fig, name):
    path = os.path.join(ROOT, "doc", name)
    fig.tight_layout()
    fig.savefig(path, dpi=110)
    plt.close(fig)
    print("wrote", os.path.relpath(path, ROOT))


# INL AND DNL OF THE MODEL
def model_linearity(run):
    with open(os.path.join(run_folder(run, "model", "tt"), "model_transitions_codes.txt")) as handle:
        transitions = linearity.parse_transitions(handle.read().splitlines())
    dnl, inl = linearity.transition_dnl_inl(transitions)
    inner = range(1, len(dnl) - 1)
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(SIZE[0], SIZE[1] * 1.3), sharex=True)
    top.plot(list(inner), [inl[code] for code in inner], linewidth=0.6)
    top.set_ylabel("INL (LSB)")
    bottom.plot(list(inner), [dnl[code] for code in inner], linewidth=0.6)
    bottom.set_ylabel("DNL (LSB)")
    bottom.set_xlabel("code")
    save(fig, "datasheet_linearity.png")


# CODE ERROR OF THE TRANSISTOR CONVERSIONS
def code_error(run):
    ideal = endpoint.ideal_codes()
    fig, ax = plt.subplots(figsize=SIZE)
    for corner, marker in zip(CORNERS, "os^"):
        found = figures(os.path.join(run_folder(run, "adc_dc", corner), "post.log"))
        codes = [found[f"code_{index:02d}"] for index in range(len(ideal))]
        ax.plot(ideal, [code - code_ideal for code, code_ideal in zip(codes, ideal)], marker, label=corner)
    ax.axhline(0, color="0.6", linewidth=0.8)
    ax.set_xlabel("ideal code of the input")
    ax.set_ylabel("code error (LSB)")
    ax.set_ylim(-3, 3)
    ax.legend(frameon=False, fontsize=8)
    save(fig, "datasheet_code_error.png")


# ONE RESIDUE SETTLING AT SS_COLD
def settling(run):
    folder = run_folder(run, "settle", "ss_cold")
    times, values = waveform.read_wrdata(os.path.join(folder, "settle.txt"), settle_post.NAMES)
    threshold = VDD["ss_cold"] / 2
    edges = settle_post.conversion_edges(times, values, threshold)[0]
    worst = None
    for start, stop in zip(edges[:-1], edges[1:]):
        final = waveform.value_at(times, values["vo"], stop - 5e-9)
        error = (waveform.value_at(times, values["vo"], start + 1.0e-6) - final) / LSB
        if worst is None or abs(error) > abs(worst[0]):
            worst = (error, start, final)
    _, start, final = worst
    span = [t for t in times if start <= t <= start + 2e-6]
    fig, ax = plt.subplots(figsize=SIZE)
    ax.plot([(t - start) * 1e6 for t in span],
            [(waveform.value_at(times, values["vo"], t) - final) / LSB for t in span])
    ax.axvline(1.0, color="0.6", linewidth=0.8)
    for level in (-0.5, 0.5):
        ax.axhline(level, color="0.6", linewidth=0.8, linestyle="--")
    ax.set_ylim(-4, 4)
    ax.set_xlabel("time after the phase edge (us)")
    ax.set_ylabel("VO minus its final value (LSB)")
    save(fig, "datasheet_settling.png")


# RELEASE FROM POWER-DOWN TO READY
def release(run):
    folder = run_folder(run, "startup", "tt")
    names = ["en", "rstn", "ready", "done"] + [f"code{bit}" for bit in range(9, -1, -1)] + ["clk", "rst", "vo"]
    times, values = waveform.read_wrdata(os.path.join(folder, "startup.txt"), names)
    stop = 45e-6
    keep = [index for index, t in enumerate(times) if t <= stop]
    t_us = [times[index] * 1e6 for index in keep]
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(SIZE[0], SIZE[1] * 1.3), sharex=True)
    for name, offset in (("en", 4.0), ("ready", 2.0), ("done", 0.0)):
        top.plot(t_us, [values[name][index] / VDD["tt"] + offset for index in keep], label=name.upper())
    top.set_yticks([0.5, 2.5, 4.5], ["DONE", "READY", "EN"])
    bottom.plot(t_us, [values["vo"][index] for index in keep])
    bottom.set_ylabel("VO (V)")
    bottom.set_xlabel("time (us)")
    save(fig, "datasheet_release.png")


# LOOP GAIN OF THE OP-AMP
def loop_gain(run):
    folder = run_folder(run, "opamp_ac", "tt")
    frequency, gain, phase = [], [], []
    with open(os.path.join(folder, "loop_gain.txt")) as handle:
        for line in handle:
            fields = [float(field) for field in line.split()]
            if not fields:
                continue
            if len(fields) != 4:
                raise SystemExit(f"loop_gain.txt: expected 4 columns, got {len(fields)}")
            frequency.append(fields[0])
            gain.append(fields[1])
            phase.append(fields[3])
    fig, ax = plt.subplots(figsize=SIZE)
    ax.semilogx(frequency, gain, label="gain (dB)")
    ax.semilogx(frequency, phase, label="phase (deg)")
    ax.axhline(0, color="0.6", linewidth=0.8)
    ax.set_xlabel("frequency (Hz)")
    ax.legend(frameon=False, fontsize=8)
    save(fig, "datasheet_loop_gain.png")


def main(run):
    model_linearity(run)
    code_error(run)
    settling(run)
    release(run)
    loop_gain(run)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit(__doc__)
    main(sys.argv[1])
