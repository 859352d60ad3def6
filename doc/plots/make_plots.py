"""Draws the datasheet curves in this folder from the folders of a `signoff run`; the PNGs here are its output.

    python3 doc/plots/make_plots.py [build/signoff/argon_tone/spec]
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from argontone import measure, trim, trim_bench  # noqa: E402

HERE = Path(__file__).resolve().parent
CORNERS = ("slow_cold", "tt", "fast_hot")


def f0_against_code(spec):
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        table = np.loadtxt(spec / "sweep" / corner / "f0_by_code.txt", ndmin=2)
        axes.plot(table[:, 0], table[:, 1] / 1e6, marker=".", markersize=3, label=corner)
    axes.axhline(trim.TARGET_HZ / 1e6, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("TRIM code")
    axes.set_ylabel("f0 (MHz)")
    axes.set_title("f0 against code at each corner, extracted core")
    axes.grid(True, linewidth=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(HERE / "f0_code.png", dpi=110)


def response(spec):
    frequency, value = measure.read_response(spec / "trim" / "tt_vdd_2.5" / "trim_code32.txt")
    figure, axes = plt.subplots(figsize=(6, 3.6))
    axes.semilogx(frequency, 20 * np.log10(np.abs(value)))
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("|OUT/IN| (dB)")
    axes.set_title("IN to OUT at code 32, tt, 2.5 V, 27 C, extracted core")
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(HERE / "response_tt.png", dpi=110)


def trimmed_f0(folder, temperature):
    """f0 of the trimmed part from its .ac sweep, or from the tones where the bench measured it so."""
    log = (folder / "command.log").read_text()
    for name, f0 in trim_bench.TONE_REPORTED.findall(log):
        if name == f"trimmed_{temperature}":
            return float(f0)
    return measure.bandpass(*measure.read_response(folder / f"trimmed_{temperature}.txt"))["f0"]


def drift(spec):
    """f0 of the trimmed part at -40, 27 and 95 C against its 27 C value, at each corner's own supply."""
    supplies = {"slow_cold": "2.3", "tt": "2.5", "fast_hot": "2.7"}
    temperatures = (-40, 27, 95)
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        folder = spec / "trim" / f"{corner}_vdd_{supplies[corner]}"
        f0 = [trimmed_f0(folder, t) for t in temperatures]
        axes.plot(temperatures, [100 * (value / f0[1] - 1) for value in f0], marker="o", label=corner)
    axes.axhspan(-3, 3, color="grey", alpha=0.12, linewidth=0)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("f0 / f0(27 C) - 1 (%)")
    axes.set_title("Drift of the trimmed part, extracted core")
    axes.grid(True, linewidth=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(HERE / "drift.png", dpi=110)


def main(argv):
    spec = Path(argv[1]) if len(argv) > 1 else Path("build/signoff/argon_tone/spec")
    f0_against_code(spec)
    response(spec)
    drift(spec)


if __name__ == "__main__":
    main(sys.argv)
