"""Parallel fingers of an extracted netlist merged into one device each, by m.

Magic writes every finger as its own device. A group of fingers of one model with
equal w, l and other parameters between the same drain, gate, source and bulk nets
becomes one device with m equal to its finger count and the group's mean junction
geometry per finger (ad, as, pd, ps), so the sums of area and perimeter on each net
stay as they were. A finger whose drain and source are exchanged is the same device
turned round, and its junctions are exchanged with it.

The kit's sg13_lv cards scale the fringe capacitance as cfrw/ng, so a merge by ng
under-loads every node; a netlist that carries ng above 1 is refused. The cards also
compute a finger's junctions from w when its as is zero and ignore its ad, pd and ps;
such a finger enters the group with the computed values, as the kit simulates it.

    python3 -m sikir.fingers build/extracted/rx_slicer.spice build/extracted/rx_slicer_merged.spice
"""

import argparse
import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent

# kit card holding the merged models, under PDK_ROOT
KIT_CARD = pathlib.Path("ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mod.lib")
MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
# the card's test for a given as
GIVEN_AREA = 1e-50
JUNCTIONS = ("ad", "as", "pd", "ps")
EXCHANGED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?$", re.IGNORECASE)


class FingerError(RuntimeError):
    pass


def value(text):
    """A SPICE number with its scale suffix."""
    found = NUMBER.match(text.strip())
    if not found:
        raise FingerError(f"not a number: {text!r}")
    return float(found.group(1)) * SCALE.get((found.group(2) or "").lower(), 1.0)


def kit_defaults(pdk_root=None, models=MODELS):
    """Each model's z1 and wmin from the .subckt line of the kit's card."""
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise FingerError("PDK_ROOT is not set")
    card = pathlib.Path(root) / KIT_CARD
    if not card.is_file():
        raise FingerError(f"no model card {card}")
    lines = logical_lines(card.read_text())
    found = {}
    for model in models:
        header = [line for line in lines if re.match(rf"(?i)\.subckt\s+{model}\s", line)]
        if len(header) != 1:
            raise FingerError(f"{card} holds {len(header)} .subckt lines of {model}, expected one")
        settings = dict(word.split("=", 1) for word in header[0].split() if "=" in word)
        try:
            found[model] = {"z1": value(settings["z1"]), "wmin": value(settings["wmin"])}
        except KeyError as error:
            raise FingerError(f"{card}: {model} has no default {error}") from None
    return found


def logical_lines(text):
    """Lines with their + continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def computed_junctions(width, defaults):
    """ad, as, pd, ps that the card gives a single finger whose as is zero."""
    finger = max(width, defaults["wmin"])
    area = finger * defaults["z1"]
    perimeter = 2 * (finger + defaults["z1"])
    return {"ad": area, "as": area, "pd": perimeter, "ps": perimeter}


def parse_device(line, number, defaults):
    """A kit transistor line: name, nodes, model, w, l, multiplier, junctions and other settings."""
    words = line.split()
    plain = [word for word in words if "=" not in word]
    settings = [word for word in words if "=" in word]
    if len(plain) != 6 or words[:6] != plain:
        raise FingerError(f"line {number}: a transistor needs a name, four nets and a model before its "
                          f"parameters: {line!r}")
    name, drain, gate, source, bulk, model = plain
    parameters = {}
    for word in settings:
        key, _, text = word.partition("=")
        key = key.lower()
        if not key or not text or key in parameters:
            raise FingerError(f"line {number}: bad parameter {word!r}")
        parameters[key] = text
    try:
        numbers = {key: value(text) for key, text in parameters.items()}
    except FingerError as error:
        raise FingerError(f"line {number}: {error}") from None
    if numbers.get("ng", 1) > 1:
        raise FingerError(f"line {number}: {name} carries ng={parameters['ng']}; merge single fingers only, "
                          f"since the kit scales the fringe capacitance by 1/ng")
    for key in ("w", "l"):
        if key not in numbers or numbers[key] <= 0:
            raise FingerError(f"line {number}: {name} has no positive {key}")
    count = numbers.pop("m", 1.0)
    if count <= 0 or count != int(count):
        raise FingerError(f"line {number}: {name} has m={parameters['m']}, not a whole count")
    numbers.pop("ng", None)
    if numbers.get("as", 0.0) > GIVEN_AREA:
        junctions = {key: numbers.get(key, 0.0) for key in JUNCTIONS}
    else:
        junctions = computed_junctions(numbers["w"], defaults[model])
    rest = tuple(sorted((key, number) for key, number in numbers.items() if key not in JUNCTIONS))
    return {"name": name, "nets": (drain, gate, source, bulk), "model": model, "count": int(count),
            "junctions": junctions, "rest": rest, "text": {key: parameters[key] for key, _ in rest}}


def group_key(device):
    drain, gate, source, bulk = device["nets"]
    return (device["model"], gate, bulk, tuple(sorted((drain, source))), device["rest"])


def turned(device, drain):
    """The device's junctions seen with drain as its drain."""
    if device["nets"][0] == drain:
        return device["junctions"]
    return {EXCHANGED[key]: number for key, number in device["junctions"].items()}


def merged_line(devices):
    first = devices[0]
    drain = first["nets"][0]
    total = sum(device["count"] for device in devices)
    sums = {key: sum(device["count"] * turned(device, drain)[key] for device in devices) for key in JUNCTIONS}
    words = [first["name"], *first["nets"], first["model"]]
    words += [f"{key}={first['text'][key]}" for key in ("w", "l")]
    words += [f"{key}={sums[key] / total:.6g}" for key in JUNCTIONS]
    words += [f"{key}={first['text'][key]}" for key, _ in first["rest"] if key not in ("w", "l")]
    words.append(f"m={total}")
    return " ".join(words)


def merge(text, defaults):
    """The merged netlist and (devices before, devices after)."""
    lines = logical_lines(text)
    starts = [index for index, line in enumerate(lines) if re.match(r"(?i)\s*\.subckt\s", line)]
    ends = [index for index, line in enumerate(lines) if re.match(r"(?i)\s*\.ends\b", line)]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise FingerError(f"expected one .subckt and its .ends, found {len(starts)} and {len(ends)}")
    groups, order, out = {}, [], []
    before = 0
    for index, line in enumerate(lines):
        words = line.split()
        model = next((word for word in words[1:] if "=" not in word and word in defaults), None)
        if starts[0] < index < ends[0] and words and words[0][0] in "Xx" and model:
            device = parse_device(line, index + 1, defaults)
            before += 1
            key = group_key(device)
            if key not in groups:
                groups[key] = []
                order.append(key)
                out.append(key)
            groups[key].append(device)
        else:
            if starts[0] < index < ends[0] and words and words[0][0] in "Mm":
                raise FingerError(f"line {index + 1}: a bare MOS device; the kit's transistors are subcircuits")
            out.append(line)
    if not before:
        raise FingerError("no transistor of the kit in the netlist")
    written = []
    for entry in out:
        written.append(merged_line(groups[entry]) if isinstance(entry, tuple) else entry)
    header = f"* fingers merged by m (sikir/fingers.py, generated): {before} transistors in {len(order)} devices"
    return "\n".join(written[:1] + [header] + written[1:]) + "\n", (before, len(order))


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m sikir.fingers",
                                     description="Merge the parallel fingers of Magic's netlist by m.")
    parser.add_argument("netlist", type=pathlib.Path, help="Magic's netlist")
    parser.add_argument("output", type=pathlib.Path, help="the merged netlist, written in build/")
    args = parser.parse_args(argv)
    source, output = args.netlist.resolve(), args.output.resolve()
    if source == output:
        parser.error("the output would overwrite Magic's netlist")
    if output.is_relative_to(ROOT) and not output.is_relative_to(ROOT / "build"):
        parser.error(f"{args.output} lies outside build/")
    try:
        if not source.is_file():
            raise FingerError(f"no netlist at {args.netlist}")
        text, (before, after) = merge(source.read_text(), kit_defaults())
    except (FingerError, UnicodeDecodeError) as error:
        print(f"error: {args.netlist}: {error}", file=sys.stderr)
        return 1
    output.parent.mkdir(parents=True, exist_ok=True)
    partial = output.with_name(output.name + ".partial")
    partial.write_text(text)
    partial.replace(output)
    print(f"{args.output}: {before} transistors merged into {after} devices by m", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
