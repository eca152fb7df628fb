#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plots.py     datasheet plots from a sign-off run
# ------------------------------------------------------------------------------

import argparse
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from siachargeshare import measure, model  # noqa: E402

SIZE = (6.0, 3.2)
DPI  = 100


def spectrum(folder, output, caption):
    codes = np.loadtxt(folder / "sine_codes.txt")
    count = codes.size
    window = codes - codes.mean()
    power = np.abs(np.fft.rfft(window)) ** 2
    power[1:] *= 2
    full_scale = (2 ** model.BITS / 2) ** 2 * count ** 2 / 2
    level = 10 * np.log10(np.maximum(power / full_scale, 1e-20))
    frequency = np.arange(power.size) * model.SAMPLE_RATE / count / 1e6
    signal_bin, _ = measure.coherent_bin(count, model.SAMPLE_RATE, 2.4e6)
    sndr = measure.sndr_db(codes, signal_bin)

    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.plot(frequency[1:], level[1:], linewidth=0.6)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("power (dBFS)")
    axes.set_ylim(-130, 5)
    axes.set_xlim(0, model.SAMPLE_RATE / 2e6)
    axes.set_title(f"{caption}: SNDR {sndr:.2f} dB, {count} points", fontsize=9)
    axes.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def linearity(folder, output, caption):
    table = np.loadtxt(folder / "transfer.txt")
    codes, dnl, inl = table[:, 0], table[:, 2], table[:, 3]

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.0, 4.2), dpi=DPI, sharex=True)
    top.plot(codes[:-1], dnl[:-1], linewidth=0.6)
    top.set_ylabel("DNL (LSB)")
    top.set_title(f"{caption}: DNL {np.nanmax(np.abs(dnl)):.2f} LSB, "
                  f"INL {np.max(np.abs(inl)):.2f} LSB", fontsize=9)
    bottom.plot(codes, inl, linewidth=0.6)
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("code")
    for axes in (top, bottom):
        axes.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def full_scale(folder, output, caption):
    points = []
    for run in sorted(folder.glob("*_vref_*")):
        vref = float(run.name.rsplit("_", 1)[1])
        text = (run / "post.log").read_text()
        found = re.search(r"^full_scale_ratio = (\S+)$", text, re.MULTILINE)
        if not found:
            raise SystemExit(f"{run}: no full_scale_ratio")
        points.append((vref, float(found.group(1)) * vref))
    if len(points) < 2:
        raise SystemExit(f"{folder}: fewer than two reference voltages")
    vrefs, scales = np.array(points).T

    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.plot(vrefs, scales, "o-", label="drawn array")
    axes.plot(vrefs, model.DESIGN_RATIO * vrefs, "--", linewidth=0.8, label="1.60 x VREF")
    axes.set_xlabel("VREF (V)")
    axes.set_ylabel("full scale (V, differential)")
    axes.set_title(caption, fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--model-run", type=pathlib.Path, required=True,
                        help="folder of one model bench run (sine_codes.txt, transfer.txt)")
    parser.add_argument("--vref-run", type=pathlib.Path, required=True,
                        help="folder of the array bench runs at several VREF")
    parser.add_argument("--label", required=True, help="run named in the model's captions")
    parser.add_argument("--vref-label", required=True, help="run named in the full-scale caption")
    arguments = parser.parse_args()
    out = pathlib.Path(__file__).resolve().parent
    spectrum(arguments.model_run, out / "model_spectrum.png",
             f"Model, slow, sample 1 ({arguments.label})")
    linearity(arguments.model_run, out / "model_linearity.png",
              f"Model, slow, sample 1 ({arguments.label})")
    full_scale(arguments.vref_run, out / "full_scale_vref.png",
               f"Array bench, extracted cdac, typical ({arguments.vref_label})")


if __name__ == "__main__":
    main()
