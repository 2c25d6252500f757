"""Power-up waveform of dac8"""

import sys

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


# Plot VDD, VC, VB and the current into OUTP from the start-up bench's wrdata file
def main():
    if len(sys.argv) != 4:
        sys.exit("startup_plot: give the bench's startup_wave.txt, a title and the PNG to write")
    path, title, png = sys.argv[1:]
    try:
        data = np.loadtxt(path)
    except (OSError, ValueError) as error:
        sys.exit(f"startup_plot: {path} can't be read: {error}")
    if data.ndim != 2 or data.shape[1] != 8 or len(data) < 10:
        sys.exit(f"startup_plot: {path} does not hold four waveforms")
    time = data[:, 0] * 1e6

    figure, (volts, amps) = plt.subplots(2, 1, sharex=True, figsize=(7, 5))
    for column, label in ((1, "VDD"), (3, "VC"), (5, "VB (IREF)")):
        volts.plot(time, data[:, column], label=label)
    volts.set_ylabel("V")
    volts.legend(loc="lower right")
    volts.grid(True, alpha=0.3)
    amps.plot(time, data[:, 7] * 1e6, color="black")
    amps.set_ylabel("current into OUTP (uA)")
    amps.set_xlabel("time (us)")
    amps.grid(True, alpha=0.3)
    volts.set_title(title)
    figure.tight_layout()
    figure.savefig(png, dpi=110)
    print(f"startup_plot: wrote {png}")


if __name__ == "__main__":
    main()
