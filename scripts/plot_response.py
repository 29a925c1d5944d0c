#!/usr/bin/env python3
"""Plot the gain of every code from the response bench's response.dat."""

import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read_curves(path):
    with open(path) as handle:
        names = handle.readline().split()
        rows = [list(map(float, line.split())) for line in handle if line.strip()]
    if len(names) != 9 or not rows or any(len(row) != 9 for row in rows):
        raise ValueError(f"{path}: expected a frequency column and eight gain columns")
    frequency = [row[0] for row in rows]
    gains = [[row[code + 1] for row in rows] for code in range(8)]
    return frequency, gains


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", help="response.dat written by benches/response.sp")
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
