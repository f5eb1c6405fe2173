"""Response plot of a calibrated run: python3 -m mamelo.plot RESPONSE.txt OUT.png"""

import sys

import numpy as np

from mamelo import measure
from mamelo.spice import read_wrdata


def main(source, target):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # frequency and gain of each tone of the cal bench's response run, the
    # lowest tone being the reference
    data = read_wrdata(source, ["gain"])
    frequency = data["x"]
    gain = data["gain"]
    fc = measure.cutoff_hz(frequency, gain, frequency[0])
    reference = measure.gain_db_at(frequency, gain, frequency[0])

    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    axis.semilogx(frequency, 20 * np.log10(gain) - reference, color="tab:blue", marker=".",
                  markersize=3)
    axis.axvline(fc, color="tab:gray", linestyle=":")
    axis.axhline(-3.0103, color="tab:gray", linestyle=":")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("iout / iin (dB)")
    axis.set_ylim(-60, 3)
    axis.set_title(f"calibrated response, fc = {fc / 1e6:.2f} MHz")
    axis.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(target)
    print(f"fc_mhz = {fc / 1e6:.4f}")
    print(f"wrote {target}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python3 -m mamelo.plot RESPONSE.txt OUT.png")
    try:
        main(sys.argv[1], sys.argv[2])
    except measure.MeasurementError as error:
        sys.exit(f"ERROR: {error}")
