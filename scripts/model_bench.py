#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model_bench.py -- block runs, model and macro comparison
# ----------------------------------------------------------------------------
"""Run the decks of benches/model at one corner and print the model figures.

    python3 scripts/model_bench.py compare    block runs, model, 64 macro states
    python3 scripts/model_bench.py fit        block runs and the model alone
    python3 scripts/model_bench.py records    block runs from 12 to 17 GHz, model_band.csv

It is the command of the signoff benches model, model_fit and model_band, and
works in $SIGNOFF_DIR with $SIGNOFF_HEADER and $SIGNOFF_NETLIST. Any ngspice
error, device-limit warning or unreadable output ends it with exit code 1.
"""

import csv
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from forquad import MeasurementError, STATES, model, phase, report  # noqa: E402
from forquad.ngspice import check_log  # noqa: E402

DECKS = "benches/model"
GUESS = "benches/fq_shifted_guess.inc"
CORE_PREFIX = "xdut.xcore."

# top-level instances and nets of benches/model/loads.inc that take start levels
INSTANCES = ("xbias", "xswap", "xvga", "xvlc", "xs2di", "xs2dq", "xbal", "xmux")
NETS = ("iref", "qi", "qq", "outi", "outq", "outp", "outn", "ctrli", "ctrlq", "ia", "ib",
        "iac", "ibc", "ibvi", "ibvq", "ibti", "ibtq", "cpi", "cpq")

BANDS = {"compare": (13.5e9, 15.5e9, 11), "fit": (13.5e9, 15.5e9, 11), "records": (12e9, 17e9, 51)}


# ---------------------------------------------------------------- decks

def _guess_lines(root, name):
    with open(os.path.join(root, name)) as handle:
        lines = handle.read().replace("\n+", " ").splitlines()
    for line in lines:
        include = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if include:
            yield from _guess_lines(root, include.group(1))
        else:
            yield line


def block_guesses(root):
    """Start levels of the block decks, from those of fq_shifted with the core's prefix off.

    Nodes outside the core (the level shifters) are left out, as are core
    nodes that the block decks do not hold.
    """
    lines, kept = [], 0
    for line in _guess_lines(root, GUESS):
        words = line.split(None, 1)
        if not words or words[0].lower() not in (".param", ".nodeset"):
            continue
        if words[0].lower() == ".param":
            lines.append(line)
            continue
        for node, value in re.findall(r"v\(([^)]+)\)\s*=\s*(\{[^}]*\}|\S+)", line):
            node = node.lower()
            local = node[len(CORE_PREFIX):] if node.startswith(CORE_PREFIX) else node
            top = local.split(".")[0]
            if (top in INSTANCES and "." in local) or local in NETS:
                lines.append(".nodeset v(%s)=%s" % (local, value))
                kept += 1
    if kept < 100:
        raise MeasurementError("%s gave only %d start levels for the block decks" % (GUESS, kept))
    return "\n".join(["* start levels of fq_shifted for the block decks, written by scripts/model_bench.py"]
                      + lines) + "\n"


def write_head(folder, band):
    start, stop, points = band
    head = ["* run settings, written by scripts/model_bench.py",
            '.include "%s"' % os.environ["SIGNOFF_HEADER"],
            '.include "%s"' % os.environ["SIGNOFF_NETLIST"],
            ".csparam fstart = %.6g" % start,
            ".csparam fstop = %.6g" % stop,
            ".csparam fpoints = %d" % points]
    with open(os.path.join(folder, "model_head.inc"), "w") as handle:
        handle.write("\n".join(head) + "\n")


def run_deck(root, folder, name):
    """Run one deck of benches/model in the run folder; its log is NAME.log."""
    with open(os.path.join(root, DECKS, name + ".sp")) as handle:
        deck = handle.read()
    with open(os.path.join(folder, name + ".sp"), "w") as handle:
        handle.write(deck)
    log = os.path.join(folder, name + ".log")
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=folder, stdout=handle,
                              stderr=subprocess.STDOUT)
    if done.returncode:
        raise MeasurementError("ngspice ended %s with exit code %d, see %s" % (name, done.returncode, log))
    check_log(log)


def block_runs(root, folder, band):
    write_head(folder, band)
    with open(os.path.join(folder, "blocks_guess.inc"), "w") as handle:
        handle.write(block_guesses(root))
    for name in ("qgen", "blocks"):
        run_deck(root, folder, name)
    return model.read_blocks(folder)


# ---------------------------------------------------------------- modes

def fit(root, folder, band):
    blocks = block_runs(root, folder, band)
    gains = model.predict(blocks)
    return blocks, gains, model.band_figures(blocks, gains)


def compare(root, folder):
    blocks, gains, figures = fit(root, folder, BANDS["compare"])
    run_deck(root, folder, "states")
    macro = model.read_states(folder)
    centre = int(np.argmin(np.abs(blocks.frequency - 14.5e9)))
    figures.update(model.compare(gains[:, centre], macro))
    figures["macro_rms_phase_error_deg"] = float(phase.rms_phase_error(macro)[0])
    figures["model_rms_phase_error_14g5_deg"] = float(phase.rms_phase_error(gains[:, centre])[0])
    write_states(os.path.join(folder, "model_states.csv"), blocks.frequency[centre:centre + 1],
                 gains[:, centre:centre + 1], macro)
    return figures


def records(root, folder):
    blocks, gains, figures = fit(root, folder, BANDS["records"])
    write_states(os.path.join(folder, "model_band.csv"), blocks.frequency, gains)
    rms_phase, max_phase = phase.rms_phase_error(gains), phase.max_phase_error(gains)
    rms_gain, mean = phase.rms_gain_error(gains), phase.mean_gain(gains)
    with open(os.path.join(folder, "model_band_summary.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["frequency_hz", "rms_phase_error_deg", "max_phase_error_deg",
                         "rms_gain_error_db", "mean_gain_db"])
        for index, value in enumerate(blocks.frequency):
            writer.writerow(["%.6g" % value, "%.4f" % rms_phase[index], "%.4f" % max_phase[index],
                             "%.4f" % rms_gain[index], "%.4f" % mean[index]])
    return figures


def write_states(path, frequency, gains, macro=None):
    errors = phase.phase_errors(gains)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["state", "frequency_hz", "gain_db", "phase_deg", "phase_error_deg"]
                        + ["macro_gain_db", "macro_phase_deg"] * (macro is not None))
        for state in range(STATES):
            for index, value in enumerate(frequency):
                gain = gains[state, index]
                row = [state, "%.6g" % value, "%.4f" % (20 * np.log10(abs(gain))),
                       "%.4f" % np.degrees(np.angle(gain)), "%.4f" % errors[state, index]]
                if macro is not None:
                    row += ["%.4f" % (20 * np.log10(abs(macro[state]))),
                            "%.4f" % np.degrees(np.angle(macro[state]))]
                writer.writerow(row)


def main(argv):
    if len(argv) != 2 or argv[1] not in BANDS:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not os.environ.get("SIGNOFF_HEADER") or not os.environ.get("SIGNOFF_NETLIST"):
        print("model_bench: run it as a signoff command bench (SIGNOFF_DIR, _HEADER, _NETLIST)", file=sys.stderr)
        return 2
    root = os.getcwd()
    produce = {"compare": lambda: compare(root, folder),
               "fit": lambda: fit(root, folder, BANDS["fit"])[2],
               "records": lambda: records(root, folder)}[argv[1]]
    return report("model_bench %s" % argv[1], produce, (MeasurementError, OSError))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
