#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# merge_parallel.py -- parallel MOS fingers of an extracted netlist merged
# ----------------------------------------------------------------------------
"""Merge the parallel MOS fingers of a flat extracted netlist.

    python3 scripts/merge_parallel.py EXTRACTED.spice SCHEMATIC.sp MERGED.spice

Magic writes every finger of a drawn MOS as a device of its own, which
multiplies the operating-point cost of the macro benches tenfold for the
bias arrays. Fingers with the same model, gate length, gate, bulk and
drain/source nets become one device whose w, ng, ad, as, pd and ps are the
sums of its fingers', as the LVS match reduces them. Every other line
(resistors, capacitors, the subcircuit lines) is kept as it is.

A merged device whose model, length and nets match exactly one device of
the schematic takes that device's name, so a bench can probe it by the same
name on the schematic and on the layout.
"""

import re
import sys

MOS_MODELS = ("sg13_hv_pmos", "sg13_hv_nmos", "sg13_lv_pmos", "sg13_lv_nmos")
SUMMED = ("w", "ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
VALUE = re.compile(r"^([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([fpnum]?)$")


class NetlistError(Exception):
    pass


def number(text):
    match = VALUE.match(text)
    if not match:
        raise NetlistError("cannot read the value %r" % text)
    return float(match.group(1)) * SCALE[match.group(2)]


def joined(lines):
    """Netlist lines with '+' continuations joined."""
    out = []
    for line in lines:
        line = line.rstrip("\n")
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def device_key(words, params):
    drain, gate, source, bulk, model = words[1:6]
    return (model, gate.lower(), bulk.lower(), tuple(sorted((drain.lower(), source.lower()))),
            round(number(params["l"]) * 1e9, 1))


def schematic_names(lines):
    """Schematic MOS names by device key, for keys held by one device only."""
    names = {}
    for line in joined(lines):
        words = line.split()
        if len(words) < 6 or words[0][:1].lower() != "x" or words[5] not in MOS_MODELS:
            continue
        params = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        params = {key.lower(): value for key, value in params.items()}
        if "l" not in params:
            raise NetlistError("schematic device %s has no l" % words[0])
        names.setdefault(device_key(words, params), []).append(words[0])
    return {key: found[0] for key, found in names.items() if len(found) == 1}


def merge(lines, names=None):
    merged = []
    groups = {}
    fingers = 0
    for line in joined(lines):
        words = line.split()
        if len(words) < 6 or not words[0][:1].lower() == "x" or words[5] not in MOS_MODELS:
            merged.append(line)
            continue
        name, drain, gate, source, bulk, model = words[:6]
        params = {}
        for word in words[6:]:
            if "=" not in word:
                raise NetlistError("%s: unexpected word %r" % (name, word))
            key, value = word.split("=", 1)
            params[key.lower()] = value
        for key in ("w", "l"):
            if key not in params:
                raise NetlistError("%s has no %s" % (name, key))
        fingers += 1
        key = device_key(words, params)
        if key not in groups:
            groups[key] = {"name": (names or {}).get(key, name), "nets": (drain, gate, source, bulk), "model": model,
                           "l": params["l"], "ng": 0, "extra": {},
                           "sums": dict.fromkeys(SUMMED, 0.0)}
            merged.append(key)
        group = groups[key]
        group["ng"] += int(number(params.get("ng", "1")))
        flipped = drain != group["nets"][0]
        for item in SUMMED:
            if item in params:
                target = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}.get(item, item) if flipped else item
                group["sums"][target] += number(params[item])
        for item, value in params.items():
            if item not in SUMMED + ("l", "ng", "m"):
                group["extra"][item] = value
        if "m" in params and number(params["m"]) != 1:
            raise NetlistError("%s has m=%s, which this merge does not handle" % (name, params["m"]))

    text = []
    for entry in merged:
        if isinstance(entry, str):
            text.append(entry)
            continue
        group = groups[entry]
        drain, gate, source, bulk = group["nets"]
        sums = group["sums"]
        words = [group["name"], drain, gate, source, bulk, group["model"],
                 "w=%.6gu" % (sums["w"] * 1e6), "l=%s" % group["l"], "ng=%d" % group["ng"],
                 "ad=%.6gp" % (sums["ad"] * 1e12), "as=%.6gp" % (sums["as"] * 1e12),
                 "pd=%.6gu" % (sums["pd"] * 1e6), "ps=%.6gu" % (sums["ps"] * 1e6)]
        words += ["%s=%s" % item for item in sorted(group["extra"].items())]
        text.append(" ".join(words))
    return text, fingers, len(groups)


def main(argv):
    if len(argv) != 4:
        sys.exit(__doc__)
    with open(argv[1]) as handle:
        lines = handle.readlines()
    with open(argv[2]) as handle:
        schematic = handle.readlines()
    for path, text in ((argv[1], lines), (argv[2], schematic)):
        if not any(line.lower().startswith(".subckt") for line in text):
            sys.exit("merge_parallel: %s holds no subcircuit" % path)
    try:
        text, fingers, devices = merge(lines, schematic_names(schematic))
    except NetlistError as error:
        sys.exit("merge_parallel: %s" % error)
    with open(argv[3], "w") as handle:
        handle.write("* %s with parallel MOS fingers merged by scripts/merge_parallel.py\n" % argv[1])
        handle.write("\n".join(text) + "\n")
    print("merge_parallel: %d fingers into %d devices" % (fingers, devices))


if __name__ == "__main__":
    main(sys.argv)
