#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# datasheet.py -- forquad datasheet from one sign-off run
# ----------------------------------------------------------------------------
"""Write the forquad datasheet and its plots from one sign-off run folder.

    datasheet.py RUN --commit SHA --date YYYY-MM-DD --command TEXT [--mon-range FILE ...]
"""

import argparse
import csv
import json
import math
import os
import re
import sys
import textwrap
import tomllib
from collections import OrderedDict, namedtuple

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from forquad import BAND_HZ, CENTRE_HZ, STATES, STEP_DEG, MeasurementError  # noqa: E402
from forquad import compression, control, monitor  # noqa: E402
from forquad.ngspice import read_table, read_values  # noqa: E402
from forquad.post import OVERDRIVE_DBM  # noqa: E402

MACRO = "forquad"
MODEL_BENCH = "model"
MONITOR_BENCH = "ps_monitor"
TESTMODE_BENCH = "ps_testmode"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]

# array full scale I0 is twice IREF (input mirror 1:2 in fq_bias)
FULL_SCALE_IREF = 2.0
NOMINAL_TOLERANCE = 0.05

# tester timing
SETTLE_NS = 200
DWELL_NS = 1000
TCK_PERIOD_MIN_NS = 100
TEST_WORDS = (0, 8)

Figure = namedtuple("Figure", "row where value unit netlist corner sample conditions")
Line = namedtuple("Line", "row about condition minimum typical maximum unit limit source")


# ---------------------------------------------------------------- run records

def parse_where(where):
    """Corner, sample number (or None) and conditions of a values.csv place."""
    words = where.split()
    if not words:
        raise MeasurementError("empty place in values.csv")
    sample = None
    conditions = []
    index = 1
    while index < len(words):
        word = words[index]
        if word == "sample" and index + 1 < len(words) and words[index + 1].isdigit():
            sample = int(words[index + 1])
            index += 2
        elif re.fullmatch(r"[A-Za-z_]\w*=[^=\s]+", word):
            conditions.append(word)
            index += 1
        else:
            raise MeasurementError("unreadable place %r in values.csv" % where)
    return words[0], sample, tuple(conditions)


def read_figures(path):
    """Every figure of a values.csv; a garbled or empty file fails."""
    if not os.path.isfile(path):
        raise MeasurementError("missing %s" % path)
    figures = []
    seen = set()
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != VALUES_HEADER:
            raise MeasurementError("%s: header %s, expected %s"
                                   % (path, header, ",".join(VALUES_HEADER)))
        for number, fields in enumerate(reader, start=2):
            if len(fields) != len(VALUES_HEADER):
                raise MeasurementError("%s line %d has %d fields, expected %d"
                                       % (path, number, len(fields), len(VALUES_HEADER)))
            row, where, text, unit, netlist = (field.strip() for field in fields)
            if not row or not netlist:
                raise MeasurementError("%s line %d lacks a row or netlist" % (path, number))
            try:
                value = float(text)
            except ValueError:
                raise MeasurementError("%s line %d: %r is not a number" % (path, number, text))
            if not math.isfinite(value):
                raise MeasurementError("%s line %d: %s is %s" % (path, number, row, text))
            if (row, where) in seen:
                raise MeasurementError("%s: %s at %s given twice" % (path, row, where))
            seen.add((row, where))
            figures.append(Figure(row, where, value, unit, netlist, *parse_where(where)))
    if not figures:
        raise MeasurementError("%s holds no figures" % path)
    return figures


def read_report(path):
    """Spec items of a report.json by row name."""
    if not os.path.isfile(path):
        raise MeasurementError("missing %s" % path)
    try:
        with open(path) as handle:
            report = json.load(handle)
        items = report["checks"]["spec"]["items"]
    except (ValueError, KeyError, TypeError):
        raise MeasurementError("%s holds no spec items" % path)
    return {item["name"]: item for item in items}


def load_config(path, root=ROOT):
    """A sign-off configuration with its included files, lists joined in order."""
    merged = {"corner": [], "spec": [], "bench": [], "cell": []}

    def load(name):
        full = os.path.join(root, name)
        if not os.path.isfile(full):
            raise MeasurementError("missing configuration %s" % full)
        try:
            with open(full, "rb") as handle:
                data = tomllib.load(handle)
        except tomllib.TOMLDecodeError as error:
            raise MeasurementError("%s: %s" % (full, error))
        includes = data.get("include", [])
        for include in [includes] if isinstance(includes, str) else includes:
            load(include)
        for key, value in data.items():
            if key in merged:
                merged[key] += value
            elif key != "include":
                merged.setdefault(key, value)

    load(path)
    if not merged["corner"] or not merged["spec"]:
        raise MeasurementError("%s names no corners or no rows" % path)
    return merged


def typical_corner(config):
    for corner in config["corner"]:
        if corner.get("process") == "tt":
            return corner["name"]
    raise MeasurementError("the configuration has no typical corner")


def bench_of(config, row):
    for spec in config["spec"]:
        if spec["name"] == row:
            return spec["figure"].split(".")[0]
    raise MeasurementError("no row %s in the configuration" % row)


def record(config_folder, bench, where, name):
    """Path of one record of a bench run; a missing record fails."""
    folder = where.replace("=", "_").replace(" ", "_")
    path = os.path.join(config_folder, "spec", bench, folder, name)
    if not os.path.isfile(path):
        raise MeasurementError("missing record %s" % path)
    return path


def places(config, figures, bench):
    """Corners and samples, in order, where a bench gave a figure."""
    found = []
    for figure in figures:
        if bench_of(config, figure.row) == bench and figure.where not in found:
            found.append(figure.where)
    if not found:
        raise MeasurementError("the run holds no figure of %s" % bench)
    return found


def needed(figures, row):
    values = [figure for figure in figures if figure.row == row]
    if not values:
        raise MeasurementError("values.csv lacks row %s, which the datasheet needs" % row)
    return values


def netlist_cells(folder, cells):
    """Cells simulated from their extracted layouts and cells kept as schematics."""
    netlists = os.path.join(folder, "netlists")
    if not os.path.isdir(netlists):
        raise MeasurementError("missing %s" % netlists)
    extracted = [cell for cell in cells if os.path.isfile(os.path.join(netlists, cell + ".spice"))]
    return extracted, [cell for cell in cells if cell not in extracted]


SPICE_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
               "meg": 1e6, "g": 1e9}


def deck_level(path, source):
    """DC value of one independent source of a deck ('NAME n+ n- dc VALUE')."""
    with open(path, errors="replace") as handle:
        for line in handle:
            words = line.split()
            if len(words) == 5 and words[0].lower() == source and words[3].lower() == "dc":
                match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", words[4].lower())
                if match:
                    return float(match.group(1)) * SPICE_SCALE.get(match.group(2), 1.0)
    raise MeasurementError("%s has no plain dc source %s" % (path, source))


# ---------------------------------------------------------------- characteristics

def number(value):
    if value == int(value) and abs(value) < 1e6:
        return "%d" % value
    return "%.4g" % value


def limit_text(spec):
    if "min" in spec and "max" in spec:
        text = "%s to %s" % (number(spec["min"]), number(spec["max"]))
    elif "min" in spec:
        text = "at least %s" % number(spec["min"])
    elif "max" in spec:
        text = "at most %s" % number(spec["max"])
    else:
        raise MeasurementError("row %s has no limit" % spec["name"])
    return text + " (stretch)" if spec.get("stretch") else text


def source_label(bench, netlists, extracted):
    labels = []
    for netlist in sorted(netlists):
        if bench == MODEL_BENCH:
            label = "model"
        elif netlist == "layout":
            label = "extracted layout"
        elif netlist == "schematic":
            label = "extracted core" if extracted else "schematic"
        elif netlist == "configured":
            label = "command"
        else:
            raise MeasurementError("unknown netlist %r of a %s figure" % (netlist, bench))
        if label not in labels:
            labels.append(label)
    return ", ".join(labels)


def characteristics(config, figures, report, extracted, every=None):
    """Lines of the electrical characteristics, in the configuration's row order.

    Each row gives one line over the corners and one over its mismatch samples,
    for each set of conditions. A row without figures must be pending.
    """
    corners = [corner["name"] for corner in config["corner"]]
    typical = typical_corner(config)
    benches = {bench["name"]: bench for bench in config["bench"]}
    names = [spec["name"] for spec in config["spec"]]
    unknown = sorted({figure.row for figure in figures} - set(names))
    if unknown:
        raise MeasurementError("values.csv holds rows that the configuration lacks: %s"
                               % ", ".join(unknown))

    lines = []
    for spec in config["spec"]:
        name = spec["name"]
        unit = spec.get("unit", "")
        bench = spec["figure"].split(".")[0]
        about = spec.get("about", name)
        mine = [figure for figure in figures if figure.row == name]
        if not mine:
            item = report.get(name)
            if not item or not item.get("pending"):
                raise MeasurementError("row %s has no figure in values.csv and is not pending"
                                       % name)
            lines.append(Line(name, about, "not measured in this run, listed as pending (%s)"
                              % item["pending"],
                              "open", "open", "open", unit, limit_text(spec),
                              "model" if bench == MODEL_BENCH else "open"))
            continue

        groups = OrderedDict()
        for figure in mine:
            if figure.unit != unit:
                raise MeasurementError("%s at %s is in %r, the row in %r"
                                       % (name, figure.where, figure.unit, unit))
            if figure.corner not in corners:
                raise MeasurementError("%s at %s: no corner %s" % (name, figure.where, figure.corner))
            groups.setdefault((figure.conditions, figure.sample is not None), []).append(figure)

        for (conditions, sampled), group in groups.items():
            values = [figure.value for figure in group]
            used = []
            for figure in group:
                if figure.corner not in used:
                    used.append(figure.corner)
            if sampled:
                condition = "%s, %d samples" % (", ".join(used), len(group))
                middle = number(float(np.mean(values))) + " (mean)"
            else:
                condition = "every corner" if set(used) == set(every or corners) else ", ".join(used)
                if "no_corners" in benches.get(bench, {}):
                    condition = "no analog corner"
                middle = "not run"
                for figure in group:
                    if figure.corner == typical:
                        middle = number(figure.value)
            if conditions:
                condition = "%s, %s" % (condition, ", ".join(c.replace("=", " ") for c in conditions))
            source = source_label(bench, {figure.netlist for figure in group}, extracted)
            lines.append(Line(name, about, condition, number(min(values)), middle,
                              number(max(values)), unit, limit_text(spec), source))
    return lines


# ---------------------------------------------------------------- control word

def pair_weights():
    angles = np.radians((2 * np.arange(control.CODES) + 1) * STEP_DEG / 2)
    return {"A": np.cos(angles), "B": np.sin(angles)}


def path_arrays(swap):
    """Array feeding the I and the Q VGA at a swap position."""
    return ("B", "A") if swap else ("A", "B")


def control_rows():
    """Decode of every phase word, checked against its nominal phase."""
    weights = pair_weights()
    rows = []
    for state in range(STATES):
        selected, swap, poli, polq = control.decode(state)
        array_i, array_q = path_arrays(swap)
        current_i = (-1) ** poli * weights[array_i][selected]
        current_q = (-1) ** polq * weights[array_q][selected]
        nominal = (2 * state + 1) * STEP_DEG / 2
        angle = math.degrees(math.atan2(current_q, current_i)) % 360
        if abs(angle - nominal) > 1e-6:
            raise MeasurementError("phase word %d decodes to %.4f deg, not %.4f deg"
                                   % (state, angle, nominal))
        rows.append([str(state), format(state, "06b"), "%.4f" % nominal, str(selected),
                     str(swap), str(poli), str(polq),
                     "%s%s%d" % ("-" if poli else "+", array_i, selected),
                     "%s%s%d" % ("-" if polq else "+", array_q, selected)])
    return rows


# ---------------------------------------------------------------- monitor

def monitor_steps():
    """Pass, counter step, code, monitored path and array of each bench step."""
    steps = []
    for index in range(monitor.STEPS):
        word = TEST_WORDS[index // monitor.TESTER_STEPS]
        counter = index % monitor.TESTER_STEPS
        code = counter % control.CODES
        path = "I" if counter < control.CODES else "Q"
        _, swap, _, _ = control.decode(word)
        array_i, array_q = path_arrays(swap)
        steps.append({"word": word, "counter": counter, "code": code, "path": path,
                      "swap": swap, "array": array_i if path == "I" else array_q})
    return steps


def monitor_table(runs, typical):
    """Expected MON current of each step in units of IREF, least and greatest over runs.

    runs: {place: (monitor.txt path, IREF in amperes)}. The typical corner must
    agree with the nominal weight within NOMINAL_TOLERANCE.
    """
    names = ["monitor_%02d" % step for step in range(monitor.STEPS)] + \
            ["received_%02d" % step for step in range(monitor.STEPS)]
    if typical not in runs:
        raise MeasurementError("no %s run at the typical corner %s" % (MONITOR_BENCH, typical))
    ratios = {}
    for place, (path, iref) in runs.items():
        if iref <= 0:
            raise MeasurementError("%s: IREF of %g A" % (path, iref))
        values = read_values(path, names)
        currents = np.array([values["monitor_%02d" % step] for step in range(monitor.STEPS)])
        if np.any(currents <= 0):
            raise MeasurementError("%s: a step sources no MON current" % path)
        ratios[place] = currents / iref

    weights = pair_weights()
    table = []
    for index, step in enumerate(monitor_steps()):
        nominal = FULL_SCALE_IREF * weights[step["array"]][step["code"]]
        column = {place: ratio[index] for place, ratio in ratios.items()}
        if abs(column[typical] / nominal - 1) > NOMINAL_TOLERANCE:
            raise MeasurementError("MON step %d at %s is %.4f IREF against %.4f nominal"
                                   % (index, typical, column[typical], nominal))
        least = min(column, key=column.get)
        greatest = max(column, key=column.get)
        table.append(dict(step, nominal=nominal, least=column[least], greatest=column[greatest],
                          least_at=least, greatest_at=greatest))
    return table


# ---------------------------------------------------------------- plots

def read_columns(path, names):
    if not os.path.isfile(path):
        raise MeasurementError("missing record %s" % path)
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise MeasurementError("%s is empty" % path)
    columns = {}
    for name in names:
        if name not in rows[0]:
            raise MeasurementError("%s lacks column %s" % (path, name))
        try:
            columns[name] = np.array([float(row[name]) for row in rows])
        except (TypeError, ValueError):
            raise MeasurementError("%s: column %s is not numeric" % (path, name))
        if not np.all(np.isfinite(columns[name])):
            raise MeasurementError("%s: column %s holds nan or inf" % (path, name))
    return columns


def compression_curve(path):
    """Input level (dBm) and gain (dB) of each step of a stepped transient."""
    table = read_table(path)
    for name in ("time", "out", "env"):
        if name not in table:
            raise MeasurementError("%s lacks column %s" % (path, name))
    level, gains = compression.input_p1db(table["time"], table["out"], table["env"], CENTRE_HZ)
    steps = compression.plateaus(table["time"], table["env"])
    return np.array([compression.dbm(step[2]) for step in steps]), np.array(gains), level


def write_plots(folder, config, figures, out, tag, command=""):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    corners = [corner["name"] for corner in config["corner"]]
    band = {corner: read_columns(record(folder, "ps_ac", corner, "ps_ac_band.csv"),
                                 ["frequency_hz", "rms_phase_error_deg", "rms_gain_error_db",
                                  "worst_return_loss_db"]) for corner in corners}
    states = {corner: read_columns(record(folder, "ps_ac", corner, "ps_ac_states.csv"),
                                   ["state", "gain_db", "phase_deg"]) for corner in corners}
    samples = [where for where in places(config, figures, "ps_ac") if " sample " in where]
    sampled = {where: read_columns(record(folder, "ps_ac", where, "ps_ac_band.csv"),
                                   ["frequency_hz", "rms_phase_error_deg"]) for where in samples}
    curves = {corner: compression_curve(record(folder, "ps_p1db", corner, "p1db.txt"))
              for corner in corners}
    for corner, table in states.items():
        if len(table["state"]) != STATES:
            raise MeasurementError("ps_ac_states.csv of %s holds %d states" % (corner, len(table["state"])))
    os.makedirs(out, exist_ok=True)
    written = []

    def save(figure, name):
        figure.tight_layout()
        path = os.path.join(out, name)
        figure.savefig(path, dpi=80, metadata={"Description": "Generated by " + command})
        plt.close(figure)
        written.append(path)

    # states at the centre frequency
    figure = plt.figure(figsize=(4.6, 4.6))
    axis = figure.add_subplot(projection="polar")
    for corner in corners:
        magnitude = 10 ** (states[corner]["gain_db"] / 20)
        axis.plot(np.radians(states[corner]["phase_deg"]), magnitude, "o", markersize=3, label=corner)
    axis.set_rlabel_position(22)
    axis.tick_params(labelsize=7)
    axis.set_title("|S21| of the 64 states at %.1f GHz, %s" % (CENTRE_HZ / 1e9, tag), fontsize=8)
    axis.legend(fontsize=7, loc="lower left", bbox_to_anchor=(-0.12, -0.12))
    save(figure, "ds_states.png")

    # errors over the band
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2))
    for index, where in enumerate(samples):
        axes[0].plot(sampled[where]["frequency_hz"] / 1e9, sampled[where]["rms_phase_error_deg"],
                     color="0.7", linewidth=0.8,
                     label="%s samples" % where.split()[0] if index == 0 else None)
    for corner in corners:
        gigahertz = band[corner]["frequency_hz"] / 1e9
        axes[0].plot(gigahertz, band[corner]["rms_phase_error_deg"], "o-", markersize=3, label=corner)
        axes[1].plot(gigahertz, band[corner]["rms_gain_error_db"], "o-", markersize=3, label=corner)
    axes[0].set_ylabel("RMS phase error (deg)")
    axes[1].set_ylabel("RMS gain error (dB)")
    for axis in axes:
        axis.set_xlabel("frequency (GHz)")
        axis.set_ylim(bottom=0)
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=7)
    figure.suptitle("64 states, %s" % tag, fontsize=9)
    save(figure, "ds_band_errors.png")

    # input return loss
    figure, axis = plt.subplots(figsize=(4.6, 3.2))
    for corner in corners:
        axis.plot(band[corner]["frequency_hz"] / 1e9, band[corner]["worst_return_loss_db"], "o-",
                  markersize=3, label=corner)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("input return loss, worst state (dB)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7)
    axis.set_title(tag, fontsize=8)
    save(figure, "ds_return_loss.png")

    # compression
    figure, axis = plt.subplots(figsize=(4.6, 3.2))
    for corner in corners:
        levels, gains, p1db = curves[corner]
        line, = axis.plot(levels, gains, "o-", markersize=3, label="%s, P1dB %.1f dBm" % (corner, p1db))
        axis.axvline(p1db, color=line.get_color(), linestyle=":", linewidth=0.8)
    axis.set_xlabel("available input power (dBm)")
    axis.set_ylabel("gain at %.1f GHz (dB)" % (CENTRE_HZ / 1e9))
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7)
    axis.set_title("highest-gain state, %s" % tag, fontsize=8)
    save(figure, "ds_compression.png")
    return written


# ---------------------------------------------------------------- document

def iref_tolerance_pct(at):
    """IREF tolerance of the op_limits_iref row: one run at 1 -+ iref_spread, or a run per iref_scale."""
    spread = at.get("iref_spread")
    if spread is not None:
        spreads = spread if isinstance(spread, list) else [spread]
        return max(abs(value) for value in spreads) * 100 if spreads else None
    scales = at.get("iref_scale", [])
    scales = scales if isinstance(scales, list) else [scales]
    return max(abs(scale - 1) for scale in scales) * 100 if scales else None


def simple_table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    def line(cells):
        return "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return "\n".join([rule, line(header), rule] + [line(row) for row in rows] + [rule])


def list_table(header, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: " + " ".join(map(str, widths)), ""]
    for row in [header] + rows:
        for index, cell in enumerate(row):
            lines.append(("   * - " if index == 0 else "     - ") + str(cell))
    return "\n".join(lines)


def collector(parts):
    """Append blocks to parts, wrapping plain paragraphs."""
    def add(text):
        if "\n" in text or text.startswith(".."):
            parts.append(text)
        else:
            parts.append(textwrap.fill(text, width=79, break_long_words=False,
                                       break_on_hyphens=False))
    return add


def series(items):
    items = list(items)
    return items[0] if len(items) == 1 else "%s and %s" % (", ".join(items[:-1]), items[-1])


def heading(text, mark):
    return "%s\n%s" % (text, mark * 80)


def characteristics_table(lines):
    rows = []
    for line in lines:
        rows.append(["%s (``%s``)" % (line.about, line.row), line.condition, line.minimum,
                     line.typical, line.maximum, line.unit or "—", line.limit, line.source])
    return list_table(["Parameter", "Conditions", "Min", "Typ", "Max", "Unit", "Limit", "Netlist"],
                      rows, [34, 14, 8, 9, 8, 6, 10, 11])


def document(context):
    run = context["run"]
    config = context["config"]
    figures = context["figures"]
    corners = config["corner"]
    typical = typical_corner(config)
    extracted, schematic = context["extracted"], context["schematic"]
    parts = []
    add = collector(parts)

    note = textwrap.fill("Generated from the sign-off run of commit %s (%s, %s) by the command "
                         "below. Do not edit it, but run the command again on a new run folder."
                         % (run["commit"], run["date"], run["command"]),
                         width=76, initial_indent=".. ", subsequent_indent="   ")
    add("%s\n\n   %s" % (note, context["command_line"]))
    add("=" * 80 + "\nforquad datasheet\n" + "=" * 80)
    add("forquad is a 6-bit vector-sum phase shifter hard macro for %.1f to %.1f GHz "
        "phased-array receivers on IHP SG13G2. It sits after the LNA of each channel and sets "
        "%d phase states at odd multiples of %.4f deg with equal gain. The RF path is npn13G2 "
        "and sg13_hv devices on a 2.5 V supply, the control logic is 1.2 V sg13_lv standard "
        "cells, and a DC test mode lets a production tester check every bias state without RF "
        "equipment. All errors are untrimmed, and there is no calibration."
        % (BAND_HZ[0] / 1e9, BAND_HZ[1] / 1e9, STATES, STEP_DEG / 2))
    add("Every figure of this datasheet comes from the sign-off run of commit %s, made on %s by "
        "%s, unless the text says otherwise." % (run["commit"], run["date"], run["command"]))

    # description
    add(heading("1. Description", "="))
    add("A passive quadrature generator (pi low-pass and T high-pass) splits RFIN into I and Q "
        "vectors. Each drives a VGA, a common-base HBT input at constant current followed by a "
        "current-steering pair whose gain is linear in its DC control current. Single-to-"
        "differential stages with HBT polarity quads add the two weighted vectors, and a lumped "
        "balun drives RFOUT. Two PMOS mirror arrays (A, cosine, and B, sine) hold the eight "
        "current pairs. A double-pole double-throw switch exchanges the two currents between the "
        "I and Q VGAs, so the states theta and 90 - theta share one pair (half-quadrant control), "
        "and the polarity quads cover the four quadrants.")
    add("::\n\n" + "\n".join("    " + line for line in BLOCK_DIAGRAM.splitlines()))

    # pins
    add(heading("2. Pins", "="))
    add("The macro pins are listed below.")
    add(simple_table(["Pin", "Type", "Function"], PINS))

    # control
    add(heading("3. Control", "="))
    add("The phase word P[5:0] selects state n = P[5:0] with the phase (2n + 1) x %.4f deg. "
        "P[2:0] selects the pair, P[3] the half of the quadrant and P[5:4] the quadrant. "
        "The decode is combinational. CODE is one-hot (CODEBk low in the core selects pair k), "
        "SWAP high gives array B to the I VGA and array A to the Q VGA, and POLI and POLQ invert "
        "the I and the Q vector. The table is written by script from the decode of the control "
        "logic, and the phase of each row is checked against its I and Q currents. The I and Q "
        "columns give the array and pair that each VGA "
        "receives, with the sign that its polarity quad applies. Ak is cos((2k + 1) x %.4f deg) "
        "and Bk is sin((2k + 1) x %.4f deg) of the array full scale, which is %g IREF."
        % (STEP_DEG / 2, STEP_DEG / 2, STEP_DEG / 2, FULL_SCALE_IREF))
    add(simple_table(["n", "P[5:0]", "Phase (deg)", "CODE", "SWAP", "POLI", "POLQ", "I VGA", "Q VGA"],
                     control_rows()))
    add("The insertion phase rises with n, because the Q vector leads the I vector by 90 deg. "
        "The table gives the phase relative to the macro's own insertion phase, which is common "
        "to every state.")

    # power-up
    add(heading("4. Power-up", "="))
    ctrl_off = [figure.value for figure in needed(figures, "powerup_ctrl_off")]
    lines_defined = [figure.value for figure in needed(figures, "powerup_lines_defined")]
    reached = [figure.value for figure in needed(figures, "powerup_state_reached")]
    add("VCC and IREF are applied first and VDDL after them, with TEST and RST_N low and the "
        "phase word no higher than VDDL. While VDDL is at 0 the level shifters hold a defined "
        "state of their own, with CODEB0 to CODEB7 high, so that no array device is selected, "
        "and SW, POLI and POLQ low. Neither control core then receives current, and the RF path carries no "
        "signal. When VDDL has ramped, the macro takes the state of the phase word.")
    add("The power-up bench (ps_powerup) holds VCC and IREF up from its operating point, keeps "
        "VDDL at 0 for 300 ns and then ramps it in 100 ns, with phase word 21 following VDDL. "
        "With VDDL off it held %s of the %d lines at their defined levels at its worst corner, "
        "at most %s uA flowed into either control core, and the phase word took effect at %s "
        "of %d corners (rows powerup_lines_defined, powerup_ctrl_off and powerup_state_reached). "
        "The order VDDL before VCC was not simulated."
        % (number(min(lines_defined)), control.CODES + 3, number(max(ctrl_off)),
           number(sum(reached)), len(reached)))

    # operating conditions
    add(heading("5. Recommended operating conditions", "="))
    vdd = [corner["vdd"] for corner in corners]
    vddl = [corner["params"]["vddl"] for corner in corners if "vddl" in corner.get("params", {})]
    if len(vddl) != len(corners):
        raise MeasurementError("a corner lacks the logic supply parameter vddl")
    temps = [corner["temp"] for corner in corners]
    typ = next(corner for corner in corners if corner["name"] == typical)
    tolerance = None
    for spec in config["spec"]:
        if spec["name"] == "op_limits_iref":
            tolerance = iref_tolerance_pct(spec.get("at", {}))
    if tolerance is None:
        raise MeasurementError("the configuration has no op_limits_iref row with iref_spread or iref_scale")
    needed(figures, "op_limits_iref")
    needed(figures, "overdrive_limits")
    iref = context["iref"]
    add("The macro is specified and simulated over the conditions below. The RF input limit is "
        "the level that every corner holds with no device beyond the PDK's operating limits. "
        "Stronger inputs were not simulated.")
    add(simple_table(["Parameter", "Min", "Typ", "Max", "Unit", "Covered by"], [
        ["VCC", number(min(vdd)), number(typ["vdd"]), number(max(vdd)), "V", "every corner"],
        ["VDDL", number(min(vddl)), number(typ["params"]["vddl"]), number(max(vddl)), "V", "every corner"],
        ["Temperature", number(min(temps)), number(typ["temp"]), number(max(temps)), "C", "every corner"],
        ["IREF, sunk by the macro", number(iref * 1e6 * (1 - tolerance / 100)), number(iref * 1e6),
         number(iref * 1e6 * (1 + tolerance / 100)), "uA", "op_limits_iref"],
        ["RF input power, available from 50 ohm", "—", "—", number(OVERDRIVE_DBM), "dBm",
         "overdrive_limits"],
        ["MON in test mode, forced", "—", number(context["mon_v"]), "—", "V", "ps_monitor"],
    ]))
    add("The sign-off corners are the following. Resistors, capacitors and HBTs take the "
        "PDK's worst-case or best-case sets as listed.")
    add(simple_table(["Corner", "Process", "VCC (V)", "VDDL (V)", "Temperature (C)", "res, cap, hbt"],
                     [[corner["name"], corner["process"], number(corner["vdd"]),
                       number(corner["params"]["vddl"]), number(corner["temp"]),
                       ", ".join(corner.get(key, "typical") for key in ("res", "cap", "hbt"))]
                      for corner in corners]))

    # characteristics
    add(heading("6. Electrical characteristics", "="))
    add("Each row of the sign-off run is given over the corners (least, typical-corner and "
        "greatest figure) and, where it has them, over its mismatch samples (least, mean and "
        "greatest). The Netlist column tells what was simulated.")
    add(simple_table(["Netlist", "Meaning"], [
        ["extracted core", "the macro with its drawn blocks from their extracted layouts"],
        ["schematic", "the macro from its schematics alone"],
        ["extracted layout", "one drawn block alone, from its extracted layout"],
        ["model", "the complex-gain model of the 64 states"],
        ["command", "a figure of a project command (logic bench, logic flow), as printed"],
    ]))
    if extracted:
        add("In this run the extracted core holds %s from their extracted layouts, and %s as "
            "schematics with estimated route loads. The sign-off report calls its rows met on "
            "the schematic, because not every block is drawn."
            % (series(extracted), series(schematic)))
    add(heading("6.1 Macro", "-"))
    add("The table gives every row of the macro configuration, in the order of the "
        "specification, for the run of commit %s (%s)." % (run["commit"], run["date"]))
    add(characteristics_table(context["lines"]))
    add(heading("6.2 Drawn blocks alone", "-"))
    add("Each drawn block has its own configuration with DRC, LVS and its own rows on the "
        "extracted cell, in the same run.")
    add(characteristics_table(context["block_lines"]))

    # plots
    add(heading("7. Typical performance", "="))
    add("The plots are drawn from the records of the same run, at every corner. The RMS "
        "errors are taken after the common phase offset and the mean gain are removed.")
    for name, caption in PLOTS:
        add(".. figure:: %s/%s\n\n   %s" % (context["plot_folder"], name, caption))
    add(model_section(context))

    # layout
    add(heading("8. Layout of the drawn blocks", "="))
    add("The bias arrays, the swap switch and the VGA pair are drawn from the PDK's device "
        "generators. The pictures come from the drawing scripts.")
    for cell in context["drawn"]:
        add(".. figure:: %s/layout_%s.png\n   :width: 60%%\n\n   %s"
            % (context["plot_folder"], cell, DRAWN.get(cell, cell)))

    add(tester_section(context))
    add(heading("10. S-parameter views", "="))
    add("``make touchstone`` writes one Touchstone file a state (build/touchstone/tt/fq_state_NN.s2p, "
        "port 1 RFIN, port 2 RFOUT, 50 ohm, real and imaginary parts) from the ps_ac run at the "
        "typical corner that ``make ac`` leaves. Each file names its state, phase word and "
        "source sweep in its first lines. The files are for system simulation and are not kept "
        "in the repository. The conversion fails when a sweep lacks any of s11, s21, s12 and s22.")
    return "\n\n".join(parts) + "\n"


def tester_section(context):
    parts = []
    add = collector(parts)
    table = context["monitor"]
    iref = context["iref"]
    runs = context["monitor_places"]
    error = [figure.value for figure in needed(context["figures"], "monitor_error")]
    error_mismatch = [figure.value for figure in needed(context["figures"], "monitor_error_mismatch")]

    add(heading("9. DC test mode", "="))
    add("With TEST high, a copy of the control current of either VGA is routed to MON. The copy "
        "arrays equal arrays A and B and share their gate line, and the copies pass a swap switch "
        "of their own driven by SW, so each copy follows what its VGA receives. A 4-bit step "
        "counter advances on each rising TCK edge and is cleared by RST_N low. Steps 0 to 7 "
        "select pair 0 to 7 with the I copy on MON (MONI), steps 8 to 15 the same pairs with the "
        "Q copy (MONQ). SWAP, POLI and POLQ still follow P[5:0], so the tester covers both swap "
        "positions by repeating the sequence with P[3] high.")

    add(heading("9.1 Set-up", "-"))
    add("The tester connects the following.")
    add(simple_table(["Pin", "Setting"], [
        ["VCC, VDDL", "within the ranges of Section 5"],
        ["IREF", "%s uA sunk by the macro, from the tester's current source" % number(iref * 1e6)],
        ["MON", "forced to %s V, current measured" % number(context["mon_v"])],
        ["RFIN, RFOUT", "terminated in 50 ohm, no RF applied"],
        ["P[5:0]", "000000 for the first pass, 001000 for the second"],
        ["TEST", "high for the whole test"],
        ["RST_N", "one low pulse, with TCK low, before the first pass"],
        ["TCK", "low at the start, one rising edge after each measurement"],
    ]))
    add(heading("9.2 Sequence", "-"))
    add("The sequence is the following.")
    add("#. Apply VCC, IREF and then VDDL (Section 4), with TEST and RST_N low.\n"
        "#. Force MON, set P[5:0] = 000000 and take TEST high.\n"
        "#. Pulse RST_N low with TCK low. The counter is at step 0.\n"
        "#. Measure the MON current, then give one rising TCK edge. Repeat for steps 0 to 15.\n"
        "   The sixteenth edge returns the counter to step 0.\n"
        "#. Set P[5:0] = 001000 (SWAP high) with TCK low and repeat the 16 measurements.\n"
        "#. Take TEST low. The macro returns to the state of the phase word.")
    add("The logic is timed for a TCK period of %d ns or more. P, TEST and RST_N change only "
        "while TCK is low." % TCK_PERIOD_MIN_NS)

    add(heading("9.3 Expected MON current", "-"))
    corners = [where for where in runs if " " not in where]
    samples = [where for where in runs if " sample " in where]
    sampled_at = sorted({where.split()[0] for where in samples})
    add("The table gives the MON current of each step in units of the tester's IREF. The nominal "
        "value is the array weight of Section 3 at the full scale of %g IREF. The least and "
        "greatest values are those of the ps_monitor runs at the corners %s, and of its %d "
        "mismatch samples at %s (%d runs, each at IREF = %s uA and MON = %s V, extracted core). "
        "The test limits must contain them, widened by the tester's own accuracy. The same runs hold the "
        "monitor current within %s %% of the current its VGA receives over the corners and "
        "within %s %% over the mismatch samples (rows monitor_error and monitor_error_mismatch)."
        % (FULL_SCALE_IREF, series(corners), len(samples), series(sampled_at or ["no corner"]),
           len(runs), number(iref * 1e6), number(context["mon_v"]),
           number(max(error)), number(max(error_mismatch))))
    rows = []
    for index, step in enumerate(table):
        rows.append([str(index // monitor.TESTER_STEPS + 1), str(step["counter"]),
                     format(step["word"], "06b"), step["path"], "%s%d" % (step["array"], step["code"]),
                     "%.4f" % step["nominal"], "%.4f" % step["least"], "%.4f" % step["greatest"],
                     "%s, %s" % (step["least_at"], step["greatest_at"])])
    add(simple_table(["Pass", "Step", "P[5:0]", "VGA", "Copy of", "Nominal", "Least", "Greatest",
                      "Least, greatest at"], rows))

    add(heading("9.4 Reading a failure", "-"))
    add("Array A code k is seen at step k of the first pass (I copy) and at step 8 + k of the "
        "second (Q copy), array B code k at step 8 + k of the first and step k of the second. "
        "The pattern of the steps outside their limits points to the part below. Instance names "
        "are those of the block netlists.")
    add(list_table(["Steps outside the limits", "Points to"], FAULTS, [45, 55]))
    add("The test measures the copy arrays and the copy switches. A fault confined to a device "
        "of array A or B itself, or to a main swap switch, does not reach MON. Those devices share "
        "the gate line, the code lines and SW with the copies, so a fault on a shared line is "
        "seen.")

    add(heading("9.5 Test time", "-"))
    add("Each step is given a dwell of %d ns. The MON current is measured no sooner than %d ns "
        "after the TCK edge, which leaves %d ns for the measurement. With this dwell the %d steps "
        "of both passes take %.0f us, plus the supply ramp, the RST_N pulse and the repeated "
        "readings below. A tester whose current measurement takes longer lengthens the dwell to "
        "%d ns plus its measurement time."
        % (DWELL_NS, SETTLE_NS, DWELL_NS - SETTLE_NS, monitor.STEPS,
           monitor.STEPS * DWELL_NS / 1000, SETTLE_NS))
    add("Two steps of each pass settle more slowly than a code change. They are step 0, where "
        "TEST rises in the first pass and MONI replaces MONQ in the second, and step 8, where "
        "MONQ replaces MONI. These events change the channel charge of the copy devices on the "
        "shared gate line, which the balance array does not cover. A hand run of "
        "the bias block's code bench at tt, on the schematic, gave weight errors of 0.64 % at "
        "the end of step 0, 1.4 us after TEST rose, and 0.53 % at the end of step 8, against "
        "0.13 % after a code change in normal mode (forquad bias notes, Section 5). The copy "
        "still follows its VGA current there, but the absolute MON current has not settled, so "
        "the tester repeats the reading at these two steps until two readings agree within its "
        "accuracy.")
    testmode = context["testmode"]
    if testmode:
        add("The test-step transient through the logic (%s) takes the 16 steps of the first pass "
            "on TCK with a 200 ns dwell at %s, the change from MONI to MONQ at step 8 and the reset "
            "back to step 0 after MONQ included, from an operating point already in test mode. At "
            "the end of each 200 ns dwell the monitor error is at most %s %%, and MON stays within "
            "0.1 %% of its reading at the end of that dwell from %s ns after each change at the "
            "latest. The rise of TEST itself was not simulated with MON read."
            % (TESTMODE_BENCH, series([where for where, _, _ in testmode]),
               number(max(error for _, error, _ in testmode)),
               number(round(max(settle for _, _, settle in testmode)))))
    add("The reading at the end of a 200 ns dwell is not the settled value of MON. A hand run "
        "of %s at ss_hot with a 1 us dwell in place of 200 ns (signoff sim with --at dwell=1u, "
        "commit d55a8fc, 2026-12-22, on the same netlists), read step by step from its record "
        "with the bench's own settling function against MON 1 ns before the end of the 1 us "
        "dwell, gave these figures. 199 ns after each of the 14 ordinary code changes, MON was "
        "0.07 to 0.15 %% above its settled value, and it stayed within 0.1 %% of that value only "
        "from 139 to 268 ns after the edge on (step 8: 412 ns, step 0 after the reset: 379 ns), "
        "as the tail of the bias gate line, whose time constant is about 150 ns, leads one to "
        "expect. A reading taken later than %d ns can therefore differ from the reading at %d ns "
        "by more than 0.1 %%. The monitor error stays far inside the limit: at most 0.274 %% "
        "199 ns after an edge (step 8) and 0.215 %% at the end of the 1 us dwell. The same run "
        "at tt stopped with timestep too small at 3.03 us, on the TCK edge of step 4."
        % (TESTMODE_BENCH, SETTLE_NS, SETTLE_NS))

    add(heading("9.6 MON voltage range", "-"))
    if context["mon_range"]:
        low, high, source, corners = context["mon_range"]
        add("The monitor error stays within 1 %% at every corner for MON forced from %s to %s V "
            "(%s, on the extracted drawn blocks and the schematics of the other cells, with the "
            "largest and smallest current of each copy). The table gives each corner."
            % (number(low), number(high), source))
        add(simple_table(["Corner", "Lowest MON", "Highest MON", "Error at 1.8 V"],
                         [[name, "%s V" % number(lowest), "%s V" % number(highest), "%.3f %%" % nominal]
                          for name, lowest, highest, nominal in corners]))
    else:
        add("The MON voltage range over which the monitor error stays within 1 %% is not given "
            "for this run. MON must be forced to %s V, the level at which every figure of this "
            "section was made." % number(context["mon_v"]))
    return "\n\n".join(parts)


BLOCK_DIAGRAM = r"""            +--------+  QI  +-------+ OUTI +-------------+
RFIN -||--> |  QGEN  |----->| VGA I |----->| S2D I + quad|---+ OUTP/OUTN
 (50 ohm)   | pi-LPF |  QQ  +-------+ OUTQ +-------------+   +--> BALUN --> RFOUT (50 ohm)
            | T-HPF  |----->| VGA Q |----->| S2D Q + quad|---+
            +--------+      +---^---+      +------^------+
                        CTRLI|   |CTRLQ     POLI,POLQ
                         +---+---+---+
   IREF --> BIAS arrays A (cos), B (sin) --> SWAP (DPDT) --> MONMUX --> MON
                  ^ CODE[7:0]          ^ SWAP          ^ MONI, MONQ
   P[5:0], TEST, TCK, RST_N --> fq_ctrl (1.2 V logic) --> level shifters (2.5 V)"""

PINS = [
    ["RFIN", "RF in", "RF input, 50 ohm, DC-blocked inside"],
    ["RFOUT", "RF out", "RF output, 50 ohm, DC-blocked inside"],
    ["IREF", "analog in", "bias reference, sunk by the macro"],
    ["MON", "analog out", "monitor current in test mode, forced by the tester"],
    ["P5 to P0", "logic in", "phase word, state n = P[5:0]"],
    ["TEST", "logic in", "high selects the DC test mode"],
    ["TCK", "logic in", "tester clock, one test step a rising edge"],
    ["RST_N", "logic in", "low clears the test step counter"],
    ["VCC", "supply", "2.5 V, RF path, bias and level shifters"],
    ["VDDL", "supply", "1.2 V, control logic"],
    ["GND", "supply", "ground"],
]

PLOTS = [
    ("ds_states.png", "Gain and phase of the 64 states at the centre frequency, from ps_ac."),
    ("ds_band_errors.png", "RMS phase and gain error over the band, from ps_ac, with the "
                           "mismatch samples at the typical corner in grey."),
    ("ds_return_loss.png", "Input return loss of the worst state over the band, from ps_ac."),
    ("ds_compression.png", "Gain of the highest-gain state against the available input power, "
                           "from the stepped transient of ps_p1db."),
]

DRAWN = {
    "fq_bias": "Bias arrays (fq_bias) with arrays A and B, the balance array and the copies.",
    "fq_swap": "Swap switch (fq_swap) with the main and copy DPDT switches.",
    "fq_vga_pair": "VGA pair (fq_vga_pair) with both VGAs and their control cores.",
}

FAULTS = [
    ["One code of one array in both passes (for example step 3 of pass 1 and step 11 of pass 2)",
     "that copy device or its code switch (xmac3 or xsac3 for A3, xmbc3 or xsbc3 for B3)"],
    ["Steps k and 8 + k of the same pass, in both passes",
     "code line CODEBk: its level shifter or the decode"],
    ["Steps 0 to 7 of pass 1 only", "copy swap switch xsaci (A to the I copy, SW low)"],
    ["Steps 8 to 15 of pass 1 only", "copy swap switch xsbcq (B to the Q copy, SW low)"],
    ["Steps 0 to 7 of pass 2 only", "copy swap switch xsbci (B to the I copy, SW high)"],
    ["Steps 8 to 15 of pass 2 only", "copy swap switch xsacq (A to the Q copy, SW high)"],
    ["Every step of one array in both passes",
     "copy enable switch of that array (xsac for A, xsbc for B)"],
    ["Steps 0 to 7 of both passes", "I monitor gate (xpi, xni) or the MONI line"],
    ["Steps 8 to 15 of both passes", "Q monitor gate (xpq, xnq) or the MONQ line"],
    ["Every step by about the same ratio",
     "the reference: IREF, the input mirror (xnin, xnsink) or the PMOS reference xpref"],
    ["No MON current in any step", "TEST, MONEN or the copy enable inverter (xpen, xnen)"],
    ["Currents of other steps, in a shifted or repeated order",
     "the step counter, TCK or RST_N"],
]


# ---------------------------------------------------------------- main

def gather(run_folder, config_path, root=ROOT):
    """Everything the document needs from one run; anything missing fails."""
    macro = os.path.join(run_folder, MACRO)
    if not os.path.isdir(macro):
        raise MeasurementError("%s holds no %s folder" % (run_folder, MACRO))
    config = load_config(config_path, root)
    figures = read_figures(os.path.join(macro, "spec", "values.csv"))
    report = read_report(os.path.join(macro, "report.json"))
    cells = config.get("library", {}).get("cells", [])
    if not cells:
        raise MeasurementError("%s lists no library cells" % config_path)
    extracted, schematic = netlist_cells(macro, cells)
    lines = characteristics(config, figures, report, extracted)

    drawn = [cell["name"] for cell in config["cell"]]
    block_lines = []
    for cell in drawn:
        folder = os.path.join(run_folder, cell)
        block_config = load_config(os.path.join("signoff", cell + ".toml"), root)
        block_figures = read_figures(os.path.join(folder, "spec", "values.csv"))
        block_report = read_report(os.path.join(folder, "report.json"))
        block_lines += characteristics(block_config, block_figures, block_report, [cell],
                                       every=[corner["name"] for corner in config["corner"]])

    typical = typical_corner(config)
    runs = OrderedDict()
    levels = set()
    for where in places(config, figures, MONITOR_BENCH):
        deck = record(macro, MONITOR_BENCH, where, "run.sp")
        iref = deck_level(deck, "iref")
        levels.add((iref, deck_level(deck, "vmon")))
        runs[where] = (record(macro, MONITOR_BENCH, where, "monitor.txt"), iref)
    if len(levels) != 1:
        raise MeasurementError("the %s runs differ in IREF or MON level: %s" % (MONITOR_BENCH, sorted(levels)))
    iref, mon_v = levels.pop()
    return {"config": config, "figures": figures, "lines": lines, "block_lines": block_lines,
            "extracted": extracted, "schematic": schematic, "drawn": drawn,
            "monitor": monitor_table(runs, typical), "monitor_places": list(runs),
            "iref": iref, "mon_v": mon_v, "macro": macro,
            "testmode": testmode_runs(config, figures, macro)}


def testmode_runs(config, figures, macro):
    """Monitor error and settling time of each test-step transient run, if the configuration has the bench."""
    runs = []
    if not any(bench["name"] == TESTMODE_BENCH for bench in config.get("bench", [])):
        return runs
    for where in places(config, figures, TESTMODE_BENCH):
        values = read_values(record(macro, TESTMODE_BENCH, where, "post.log"),
                             ["monitor_error_pct", "settle_ns"])
        runs.append((where, values["monitor_error_pct"], values["settle_ns"]))
    return runs


MODEL_BAND_COLUMNS = ["frequency_hz", "rms_phase_error_deg", "max_phase_error_deg",
                      "rms_gain_error_db", "mean_gain_db"]


def model_records(folder, corners, source):
    """The model's band figures of every corner from the records of make model-records."""
    if not source:
        raise MeasurementError("--model-records needs --model-records-run to name the run that made them")
    records = OrderedDict()
    for corner in corners:
        table = read_columns(os.path.join(folder, "band_%s.csv" % corner), MODEL_BAND_COLUMNS)
        frequency = np.asarray(table["frequency_hz"])
        if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
            raise MeasurementError("the model records of %s have no rising frequency axis" % corner)
        records[corner] = table
    return {"source": source, "corners": records}


def worst_at(table, name):
    values = np.asarray(table[name])
    index = int(np.argmax(values))
    return float(values[index]), float(table["frequency_hz"][index])


def write_model_plot(records, out, command):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(5.2, 3.2))
    for corner, table in records["corners"].items():
        axis.plot(np.asarray(table["frequency_hz"]) / 1e9, table["rms_phase_error_deg"], label=corner)
    axis.axvspan(13.5, 15.5, color="0.9")
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("RMS phase error (deg)")
    axis.set_title("model, %s" % records["source"], fontsize=8)
    axis.legend(fontsize=7)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    path = os.path.join(out, "ds_model_band.png")
    figure.savefig(path, dpi=80, metadata={"Description": "Generated by " + command})
    plt.close(figure)
    return path


def model_section(context):
    parts = []
    add = collector(parts)
    add(heading("7.1 Model from 12 to 17 GHz", "-"))
    records = context["model_records"]
    if not records:
        add("The model's records from 12 to 17 GHz were not given for this datasheet.")
        return "\n\n".join(parts)
    add("Beyond the band the figures come from the complex-gain model, fitted to the block "
                 "runs of each corner (%s, extracted drawn blocks and the schematics of the other "
                 "cells), which agrees with the transistors at 14.5 GHz as the model_agreement row "
                 "gives. The table gives the worst figure of each corner from 12 to 17 GHz and the "
                 "frequency where it falls." % records["source"])
    rows = []
    for corner, table in records["corners"].items():
        phase, at_phase = worst_at(table, "rms_phase_error_deg")
        gain, at_gain = worst_at(table, "rms_gain_error_db")
        mean = np.asarray(table["mean_gain_db"])
        rows.append([corner, "%.2f deg at %.1f GHz" % (phase, at_phase / 1e9),
                     "%.2f dB at %.1f GHz" % (gain, at_gain / 1e9),
                     "%.2f to %.2f dB" % (float(mean.min()), float(mean.max()))])
    add(simple_table(["Corner", "RMS phase error", "RMS gain error", "Mean gain"], rows))
    add(".. figure:: %s/ds_model_band.png\n\n   RMS phase error of the 64 states from the "
                 "model, 12 to 17 GHz, with the band shaded." % context["plot_folder"])
    return "\n\n".join(parts)


def mon_range(path, source):
    """MON range of every corner from the CSV of `make monrange`, and the span all hold."""
    if not source:
        raise MeasurementError("--mon-range needs --mon-range-run to name the run that made it")
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except OSError as error:
        raise MeasurementError("no MON range record: %s" % error)
    if not rows or rows[0] != ["corner", "mon_low_v", "mon_high_v", "error_at_1v8_pct"]:
        raise MeasurementError("%s is not a MON range record of make monrange" % path)
    corners = []
    for row in rows[1:]:
        if len(row) != 4:
            raise MeasurementError("%s: row %s has not four fields" % (path, row))
        try:
            low, high, nominal = (float(word) for word in row[1:])
        except ValueError:
            raise MeasurementError("%s: corner %s has no range (%s)" % (path, row[0], ", ".join(row[1:])))
        if not low < high:
            raise MeasurementError("%s: corner %s has mon_low_v not below mon_high_v" % (path, row[0]))
        corners.append((row[0], low, high, nominal))
    if not corners:
        raise MeasurementError("%s holds no corner" % path)
    low = max(corner[1] for corner in corners)
    high = min(corner[2] for corner in corners)
    if not low < high:
        raise MeasurementError("%s: the corners share no MON range" % path)
    return low, high, source, corners


def main(argv):
    parser = argparse.ArgumentParser(description="forquad datasheet from one sign-off run")
    parser.add_argument("run", help="run folder holding forquad/ and the drawn blocks' folders")
    parser.add_argument("--commit", required=True)
    parser.add_argument("--date", required=True)
    parser.add_argument("--command", required=True, help="how the run was made")
    parser.add_argument("--mon-range", help="record of the MON range with 1 %% monitor error, "
                        "the CSV of make monrange (build/monrange.csv)")
    parser.add_argument("--mon-range-run", help="the run that made the --mon-range record")
    parser.add_argument("--model-records", help="folder of the model's records from 12 to 17 GHz "
                        "(build/model, written by make model-records)")
    parser.add_argument("--model-records-run", help="the run that made the --model-records")
    parser.add_argument("--config", default="signoff/forquad.toml")
    parser.add_argument("--doc", default="doc/datasheet.rst")
    parser.add_argument("--plots", default="doc/plots")
    arguments = parser.parse_args(argv[1:])
    if not re.fullmatch(r"[0-9a-f]{7,40}", arguments.commit):
        parser.error("--commit must be a commit hash")
    if not re.fullmatch(r"\d{4}-\d{2}-\d{2}", arguments.date):
        parser.error("--date must be YYYY-MM-DD")

    try:
        context = gather(arguments.run, arguments.config)
        context["mon_range"] = mon_range(arguments.mon_range, arguments.mon_range_run) \
            if arguments.mon_range else None
        corners = [corner["name"] for corner in context["config"]["corner"]]
        context["model_records"] = model_records(arguments.model_records, corners,
                                                 arguments.model_records_run) \
            if arguments.model_records else None
        for cell in context["drawn"]:
            picture = os.path.join(arguments.plots, "layout_%s.png" % cell)
            if not os.path.isfile(picture):
                raise MeasurementError("missing layout picture %s" % picture)
        context["plot_folder"] = os.path.relpath(arguments.plots, os.path.dirname(arguments.doc) or ".")
        context["run"] = {"commit": arguments.commit, "date": arguments.date,
                          "command": arguments.command}
        context["command_line"] = " ".join(["python3 scripts/datasheet.py"] +
                                           [quote(word) for word in argv[1:]])
        tag = "%s, run %s" % ("extracted core" if context["extracted"] else "schematic",
                              arguments.commit)
        written = write_plots(context["macro"], context["config"], context["figures"],
                              arguments.plots, tag, context["command_line"])
        if context["model_records"]:
            written.append(write_model_plot(context["model_records"], arguments.plots,
                                            context["command_line"]))
        text = document(context)
    except MeasurementError as error:
        print("datasheet: %s" % error, file=sys.stderr)
        return 1
    with open(arguments.doc, "w") as handle:
        handle.write(text)
    if not context["mon_range"]:
        print("datasheet: no --mon-range record given; Section 9.6 says so", file=sys.stderr)
    if not context["model_records"]:
        print("datasheet: no --model-records given; Section 7.1 says so", file=sys.stderr)
    print("datasheet: %s and %d plots written" % (arguments.doc, len(written)))
    return 0


def quote(word):
    return word if re.fullmatch(r"[\w./:=@%+-]+", word) else "'%s'" % word.replace("'", "'\\''")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
