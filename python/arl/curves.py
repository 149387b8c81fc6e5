import io

import numpy as np
from matplotlib.figure import Figure
from PIL import Image

from arl import touchstone
from arl.sparams import RANGES

DPI = 100
WINDOW = (20e9, 40e9)
LOW_COLOURS = ["#9ecae1", "#08519c", "#4292c6", "#6baed6"]  # codes 000 to 011, nominal darkest
HIGH_COLOURS = ["#fc9272", "#a50f15", "#ef3b2c", "#fb6a4a"]
CORNER_STYLES = {"typical": "-", "slow": "--", "slow_cold": ":", "fast": "-."}


def code_colour(code):
    colours = HIGH_COLOURS if code[0] == "1" else LOW_COLOURS
    return colours[int(code[1:], 2)]


def shade_ranges(axis):
    for low, high in RANGES.values():
        axis.axvspan(low / 1e9, high / 1e9, color="0.92", zorder=0)


def finish(figure, path):
    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    # A palette of 128 colours keeps line plots at a quarter of their size
    image = Image.open(buffer).convert("RGB")
    image.quantize(colors=128, method=Image.Quantize.MEDIANCUT, dither=Image.Dither.NONE).save(path, optimize=True)
    return path


def window(network):
    inside = (network.f >= WINDOW[0] - 1.0) & (network.f <= WINDOW[1] + 1.0)
    return network.f[inside] / 1e9, network.s[inside]


# DRIVER
def driver_codes(networks, path):
    """S21 and S11 of the driver, one line a code."""
    figure = Figure(figsize=(9, 3.6))
    gain, match = figure.subplots(1, 2)
    for code, network in sorted(networks.items()):
        ghz, s = window(network)
        gain.plot(ghz, touchstone.db(s[:, 1, 0]), color=code_colour(code), label=code)
        match.plot(ghz, touchstone.db(s[:, 0, 0]), color=code_colour(code), label=code)
    for axis, label in ((gain, "S21 (dB)"), (match, "S11 (dB)")):
        shade_ranges(axis)
        axis.set_xlabel("frequency (GHz)")
        axis.set_ylabel(label)
        axis.grid(alpha=0.3)
    match.axhline(-10, color="k", linewidth=0.8)
    gain.axhline(6, color="k", linewidth=0.8)
    gain.legend(ncol=2, fontsize=7, title="code", title_fontsize=7)
    return finish(figure, path)


def driver_corners(networks, path):
    """S21 at each corner, one panel for each nominal code."""
    codes = sorted({code for code, _ in networks})
    figure = Figure(figsize=(9, 3.4))
    axes = figure.subplots(1, len(codes), sharey=True)
    for axis, code in zip(np.atleast_1d(axes), codes):
        for (each, corner), network in networks.items():
            if each != code:
                continue
            ghz, s = window(network)
            axis.plot(ghz, touchstone.db(s[:, 1, 0]), CORNER_STYLES.get(corner, "-"),
                      color=code_colour(code), label=corner)
        shade_ranges(axis)
        axis.axhline(6, color="k", linewidth=0.8)
        axis.set_title(f"code {code}", fontsize=9)
        axis.set_xlabel("frequency (GHz)")
        axis.grid(alpha=0.3)
        axis.legend(fontsize=7)
    np.atleast_1d(axes)[0].set_ylabel("S21 (dB)")
    return finish(figure, path)


# HYBRID
def hybrid_split(networks, path):
    """Through (S21) and coupled (S31) transmission and their phase difference."""
    figure = Figure(figsize=(9, 3.6))
    split, phase = figure.subplots(1, 2)
    for code, network in sorted(networks.items()):
        ghz, s = window(network)
        colour = code_colour(code)
        split.plot(ghz, touchstone.db(s[:, 1, 0]), color=colour, label=f"{code} S21")
        split.plot(ghz, touchstone.db(s[:, 2, 0]), "--", color=colour, label=f"{code} S31")
        phase.plot(ghz, touchstone.phase_difference(s[:, 2, 0], s[:, 1, 0]), color=colour, label=code)
    shade_ranges(split)
    shade_ranges(phase)
    split.axhline(-3.01, color="k", linewidth=0.8)
    phase.axhline(90, color="k", linewidth=0.8)
    split.set_ylabel("transmission (dB)")
    phase.set_ylabel("phase of S31 less S21 (deg)")
    for axis in (split, phase):
        axis.set_xlabel("frequency (GHz)")
        axis.grid(alpha=0.3)
        axis.legend(fontsize=7)
    return finish(figure, path)


# STABILITY
def stability(curves, path):
    """curves: (label, frequency in Hz, K, mu, colour, style) for each network."""
    figure = Figure(figsize=(9, 3.6))
    rollett, mu = figure.subplots(1, 2)
    for label, frequency, k, m, colour, style in curves:
        rollett.plot(frequency / 1e9, k, style, color=colour, label=label, linewidth=1)
        mu.plot(frequency / 1e9, m, style, color=colour, label=label, linewidth=1)
    for axis, name in ((rollett, "Rollett K"), (mu, "mu (Edwards-Sinsky)")):
        axis.axhline(1, color="k", linewidth=0.8)
        axis.set_xlabel("frequency (GHz)")
        axis.set_ylabel(name)
        axis.grid(alpha=0.3)
    rollett.set_yscale("log")
    mu.set_ylim(bottom=0.8)
    rollett.legend(ncol=2, fontsize=6, loc="upper center")
    return finish(figure, path)


# MODEL
def model(s21_rows, compression_rows, path):
    """s21_rows: (freq_ghz, code, model_db, transistor_db); compression_rows:
    (code, freq_ghz, pin_dbm, pout_dbm, gain_db)."""
    figure = Figure(figsize=(9, 3.6))
    gain, compression = figure.subplots(1, 2)
    for code in sorted({row[1] for row in s21_rows}):
        rows = sorted(row for row in s21_rows if row[1] == code)
        ghz = [row[0] for row in rows]
        gain.plot(ghz, [row[3] for row in rows], color=code_colour(code), label=f"{code} transistors")
        gain.plot(ghz, [row[2] for row in rows], "--", color=code_colour(code), label=f"{code} model")
    # The dotted line of each code lies 1 dB under its gain at the lowest drive, so it
    # crosses the curve at the output P1dB.
    for code in sorted({row[0] for row in compression_rows}):
        rows = sorted((row for row in compression_rows if row[0] == code), key=lambda row: row[2])
        frequency = rows[0][1]
        compression.plot([row[3] for row in rows], [row[4] for row in rows], color=code_colour(code),
                         label=f"{code}, {frequency:g} GHz")
        compression.axhline(rows[0][4] - 1, color=code_colour(code), linestyle=":", linewidth=0.8)
    shade_ranges(gain)
    gain.set_xlabel("frequency (GHz)")
    gain.set_ylabel("S21 (dB)")
    compression.set_xlabel("output power (dBm)")
    compression.set_ylabel("gain (dB)")
    for axis in (gain, compression):
        axis.grid(alpha=0.3)
        axis.legend(fontsize=7)
    return finish(figure, path)


# TUNING
def tuning(panels, limits, path):
    """panels: {band: [(label, frequency in Hz, phase error, imbalance, colour, style)]}."""
    bands = list(panels)
    figure = Figure(figsize=(9, 5.4))
    axes = figure.subplots(2, len(bands), sharex="col")
    axes = np.array(axes).reshape(2, len(bands))
    for column, band in enumerate(bands):
        phase, imbalance = axes[0, column], axes[1, column]
        for label, frequency, error, ratio, colour, style in panels[band]:
            phase.plot(frequency / 1e9, error, style, color=colour, label=label)
            imbalance.plot(frequency / 1e9, ratio, style, color=colour, label=label)
        low, high = RANGES[band]
        phase.set_title(f"{band} range, {low / 1e9:g} to {high / 1e9:g} GHz", fontsize=9)
        phase.axhline(limits["phase"], color="k", linewidth=0.8)
        imbalance.axhline(limits["imbalance"], color="k", linewidth=0.8)
        phase.set_ylabel("phase error (deg)")
        imbalance.set_ylabel("imbalance (dB)")
        imbalance.set_xlabel("frequency (GHz)")
        for axis in (phase, imbalance):
            axis.set_ylim(bottom=0)
            axis.grid(alpha=0.3)
        phase.legend(fontsize=7)
    return finish(figure, path)
