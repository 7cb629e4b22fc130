#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_states.py -- datasheet plots of one ps_ac run
# ----------------------------------------------------------------------------
"""Plot the 64 states and the band figures of a ps_ac run folder.

    plot_states.py RUN_FOLDER OUT_FOLDER [LABEL]
"""

import csv
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def read_csv(path):
    if not os.path.isfile(path):
        raise SystemExit("plot_states: missing %s (run the ps_ac bench first)" % path)
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise SystemExit("plot_states: %s is empty" % path)
    return {key: np.array([float(row[key]) for row in rows]) for key in rows[0]}


def main(folder, out, label):
    states = read_csv(os.path.join(folder, "ps_ac_states.csv"))
    band = read_csv(os.path.join(folder, "ps_ac_band.csv"))
    os.makedirs(out, exist_ok=True)

    # constellation and per-state error at 14.5 GHz
    figure = plt.figure(figsize=(9, 4))
    polar = figure.add_subplot(1, 2, 1, projection="polar")
    magnitude = 10 ** (states["gain_db"] / 20)
    polar.plot(np.radians(states["phase_deg"]), magnitude, "o", markersize=3)
    polar.set_title("64 states at 14.5 GHz (|S21|)", fontsize=9)
    axis = figure.add_subplot(1, 2, 2)
    axis.bar(states["state"], states["phase_error_deg"], color="tab:blue", label="phase error (deg)")
    axis.plot(states["state"], states["gain_db"] - states["gain_db"].mean(), "r.-",
              label="gain about mean (dB)")
    axis.set_xlabel("state")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    figure.suptitle("ps_ac %s, schematic" % label, fontsize=10)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "ps_ac_states_%s.png" % label), dpi=90)
    plt.close(figure)

    # band figures
    figure, axes = plt.subplots(1, 3, figsize=(10, 3))
    gigahertz = band["frequency_hz"] / 1e9
    axes[0].plot(gigahertz, band["rms_phase_error_deg"], "o-")
    axes[0].axhline(5, color="r", linestyle="--")
    axes[0].set_title("RMS phase error (deg)", fontsize=9)
    axes[1].plot(gigahertz, band["rms_gain_error_db"], "o-", label="RMS gain error")
    axes[1].plot(gigahertz, band["mean_gain_db"], "s-", label="mean gain")
    axes[1].set_title("gain (dB)", fontsize=9)
    axes[1].legend(fontsize=7)
    axes[2].plot(gigahertz, band["worst_return_loss_db"], "o-")
    axes[2].axhline(10, color="r", linestyle="--")
    axes[2].set_title("worst input return loss (dB)", fontsize=9)
    for axis in axes:
        axis.set_xlabel("GHz")
        axis.grid(True, alpha=0.3)
    figure.suptitle("ps_ac %s, schematic" % label, fontsize=10)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "ps_ac_band_%s.png" % label), dpi=90)
    plt.close(figure)
    print("plot_states: plots of %s written to %s" % (folder, out))


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        raise SystemExit(__doc__.strip())
    main(sys.argv[1], sys.argv[2], sys.argv[3] if len(sys.argv) == 4 else "tt")
