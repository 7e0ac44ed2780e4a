#!/usr/bin/env python3
"""INL, DNL and seam plots of the error model from a `model` run folder, and the noise from a `model_noise` log.

Usage: model_plots.py MODEL_RUN_FOLDER MODEL_NOISE_LOG "label of the run"
writes doc/plots/model_linearity.png, model_seam.png and model_noise.png.
"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
LSB_COUNTS = 5 / 3
NOISE_TERMS = [("sampling", "kT/C of Cs"), ("ota", "ss_ota"), ("sar_comparator", "SAR comparator"),
               ("integration_reset", "kT/C of Ci"), ("sar_array", "kT/C of SAR array")]


def linearity(curves, label):
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.5, 4.5), dpi=100)
    for name, colour, title in (("nominal", "tab:blue", "nominal"), ("worst", "tab:red", "sample of lowest DNL")):
        levels, inl = curves[f"{name}_levels"], curves[f"{name}_inl"]
        top.plot(levels[0] + np.arange(inl.size), inl, color=colour, linewidth=0.5, label=title)
        bottom.plot(levels, curves[f"{name}_dnl"], color=colour, linewidth=0.5)
    top.set_ylabel("INL (LSB)")
    top.set_title(f"Model after trim, dout14, quarter-LSB ramp ({label})", fontsize=9)
    top.legend(fontsize=8, loc="upper right")
    bottom.axhline(-0.9, color="grey", linewidth=0.5, linestyle="--")
    bottom.set_ylabel("DNL (LSB)")
    bottom.set_xlabel("dout14 code")
    figure.tight_layout()
    figure.savefig(ROOT / "doc/plots/model_linearity.png")


def seam(curves, label):
    before = np.nanmax(np.abs(curves["before"]), axis=1) / LSB_COUNTS
    after = np.nanmax(np.abs(curves["after"]), axis=1) / LSB_COUNTS
    samples = np.arange(1, before.size + 1)
    figure, axes = plt.subplots(figsize=(6.5, 3.2), dpi=100)
    axes.plot(samples, before, "o", markersize=4, label="code 0000")
    axes.plot(samples, after, "s", markersize=4, label="after trim")
    axes.axhline(1.0, color="grey", linewidth=0.5, linestyle="--")
    axes.set_xlabel("mismatch sample")
    axes.set_ylabel("largest seam step (LSB)")
    axes.set_title(f"Model seam over every coarse transition ({label})", fontsize=9)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/plots/model_seam.png")


def noise(text, label):
    values = []
    for name, _ in NOISE_TERMS:
        found = re.findall(rf"noise_{name}_uvrms\s*=\s*([-+0-9.eE]+)", text)
        if not found:
            raise SystemExit(f"the model_noise log holds no noise_{name}_uvrms")
        values.append(float(found[-1]))
    total = re.findall(r"\bnoise_uvrms\s*=\s*([-+0-9.eE]+)", text)
    if not total:
        raise SystemExit("the model_noise log holds no noise_uvrms")
    figure, axes = plt.subplots(figsize=(6.5, 3.0), dpi=100)
    axes.barh([title for _, title in NOISE_TERMS] + ["total"], values + [float(total[-1])])
    axes.axvline(60, color="grey", linewidth=0.5, linestyle="--")
    axes.set_xlabel("input-referred noise, one conversion (uVrms)")
    axes.set_title(f"Model noise at 85 C, estimated from .noise and kT/C ({label})", fontsize=9)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/plots/model_noise.png")


def main():
    if len(sys.argv) != 4:
        raise SystemExit(__doc__)
    folder, log, label = Path(sys.argv[1]), Path(sys.argv[2]), sys.argv[3]
    data = folder / "model_curves.npz"
    if not data.is_file() or not log.is_file():
        raise SystemExit(f"missing {data} or {log}")
    curves = dict(np.load(data))
    linearity(curves, label)
    seam(curves, label)
    noise(log.read_text(), label)


if __name__ == "__main__":
    main()
