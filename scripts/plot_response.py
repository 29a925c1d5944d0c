#!/usr/bin/env python3
"""Plot the gain of every code from the curves that the response bench writes."""

import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read_curve(path):
    with open(path) as handle:
        names = handle.readline().split()
        rows = [list(map(float, line.split())) for line in handle if line.strip()]
    if len(names) != 2 or not rows or any(len(row) != 2 for row in rows):
        raise ValueError(f"{path}: expected a frequency column and a gain column")
    return [row[0] for row in rows], [row[1] for row in rows]


def read_curves(folder):
    """Frequencies of code 0 and the gain of each code, from response_code0.dat to response_code7.dat."""
    curves = [read_curve(pathlib.Path(folder) / f"response_code{code}.dat") for code in range(8)]
    frequency = curves[0][0]
    for code, (other, _) in enumerate(curves):
        if other != frequency:
            raise ValueError(f"{folder}: code {code} has other frequencies than code 0")
    return frequency, [gain for _, gain in curves]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", help="folder of the response_code*.dat curves that benches/response.sp writes")
    parser.add_argument("png")
    parser.add_argument("--title", required=True, help="names the run that made the data")
    args = parser.parse_args()
    try:
        frequency, gains = read_curves(args.data)
    except (OSError, ValueError) as error:
        sys.exit(f"plot_response: {error}")

    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for code, gain in enumerate(gains):
        axes.semilogx(frequency, gain, label=f"code {code}")
    axes.set_xlim(100, 1e6)
    axes.set_ylim(-40, 3)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("VOUT/VIN (dB)")
    axes.set_title(args.title, fontsize=8)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(args.png)


if __name__ == "__main__":
    main()
