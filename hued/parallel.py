# =============================================================================
# parallel.py : extracted netlist with parallel devices merged
# =============================================================================
"""Merges the devices of a Magic-extracted subcircuit that lie in parallel.

Magic writes every finger of a generator device as a transistor of its own,
which multiplies the transistors of a drawn amplifier by six and slows every
whole-modulator transient with it. Fingers with the same model, the same
size and the same nets (drain and source either way round) are exactly one
device with m copies. The kit's models draw one mismatch sample for a
device and scale it by 1/sqrt(mult), so mult is set with m, and the merged
device keeps the mismatch of its independent fingers. The merged device
carries the mean of the fingers' junction areas and perimeters, each taken
on the merged device's drain and source side, so that m times each equals
their sum. Every wiring capacitor and resistor is kept as extracted.
"""

import argparse
import re
import sys
from pathlib import Path

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
CAP = re.compile(r"sky130_fd_pr__cap_mim_\w+$")
SIDES = (("ad", "as"), ("pd", "ps"))


class NetlistError(Exception):
    pass


def parameters(words, where):
    values = {}
    for word in words:
        name, equals, value = word.partition("=")
        if not equals:
            raise NetlistError(f"{where}: {word!r} is no name=value parameter")
        values[name.lower()] = value
    return values


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15}
VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)


def number(values, name, where):
    match = VALUE.match(values.get(name, ""))
    if not match:
        raise NetlistError(f"{where}: no numeric {name}")
    return float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)


def merge(lines, source="netlist"):
    """Returns the lines with parallel transistors and MIM capacitors merged."""
    groups = {}
    order = []
    kept = []
    for index, line in enumerate(lines, 1):
        where = f"{source}:{index}"
        words = line.split()
        if line.startswith("+"):
            raise NetlistError(f"{where}: continuation lines are not read")
        if not words or words[0][0] not in "Xx":
            kept.append((len(order), line))
            continue

        model_at = next((i for i, word in enumerate(words) if "=" not in word and
                         (MOS.match(word) or CAP.match(word))), None)
        if model_at is None:
            kept.append((len(order), line))
            continue
        model = words[model_at]
        nets = words[1:model_at]
        values = parameters(words[model_at + 1:], where)
        if "m" in values or "mult" in values:
            raise NetlistError(f"{where}: a multiplier is already set")

        if MOS.match(model):
            if len(nets) != 4:
                raise NetlistError(f"{where}: a transistor has {len(nets)} nets")
            drain, gate, source_net, body = nets
            size = (number(values, "w", where), number(values, "l", where))
            swapped = drain > source_net
            ends = (source_net, drain) if swapped else (drain, source_net)
            key = (model, ends, gate, body, size)
            junction = [number(values, name, where) for pair in SIDES for name in pair]
            if swapped:
                junction = [junction[1], junction[0], junction[3], junction[2]]
        else:
            if len(nets) != 2:
                raise NetlistError(f"{where}: a capacitor has {len(nets)} nets")
            size = (number(values, "w", where), number(values, "l", where))
            key = (model, tuple(nets), size)
            junction = None

        if key not in groups:
            groups[key] = {"name": words[0], "count": 0, "junction": junction and [0.0] * 4}
            order.append(key)
        group = groups[key]
        group["count"] += 1
        if junction:
            group["junction"] = [total + value for total, value in zip(group["junction"], junction)]

    merged = []
    for key in order:
        group = groups[key]
        count = group["count"]
        if group["junction"]:
            model, (drain, source_net), gate, body, (w, l) = key
            ad, area_s, pd, ps = (value / count for value in group["junction"])
            merged.append(f"{group['name']} {drain} {gate} {source_net} {body} {model} "
                          f"ad={ad:.6g} pd={pd:.6g} as={area_s:.6g} ps={ps:.6g} "
                          f"w={w:g} l={l:g} mult={count} m={count}")
        else:
            model, nets, (w, l) = key
            merged.append(f"{group['name']} {' '.join(nets)} {model} w={w:g} l={l:g} mult={count} m={count}")

    # devices in place of the first one of each group, other lines in order
    out = []
    position = 0
    for before, line in kept:
        while position < before:
            out.append(merged[position])
            position += 1
        out.append(line)
    out.extend(merged[position:])
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description="merge parallel devices of an extracted netlist")
    parser.add_argument("source", help="Magic-extracted SPICE netlist")
    parser.add_argument("output", help="netlist to write")
    args = parser.parse_args(argv)

    source = Path(args.source)
    try:
        original = source.read_text().splitlines()
        lines = merge(original, str(source))
    except (OSError, NetlistError) as error:
        print(f"parallel: {error}", file=sys.stderr)
        return 1

    before = sum(1 for line in original if line[:1] in "Xx")
    after = sum(1 for line in lines if line[:1] in "Xx")
    header = f"* generated by hued/parallel.py from {source}: {before} devices merged into {after}"
    output = Path(args.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text("\n".join([header] + lines) + "\n")
    print(f"parallel: {output}, {before} devices merged into {after}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
