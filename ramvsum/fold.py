"""Folds Magic's one-device-per-finger MOS back into one instance per device, keeping every capacitor.

Fingers with the same model, length, gate, body and pair of diffusion nets become one instance with their
widths summed, nf the finger count and the diffusion areas and perimeters summed on the side they sit.
Fingers are never merged with m, which would share one mismatch draw at one finger's sigma.

    python -m ramvsum.fold MAGIC.spice FOLDED.spice
"""
import sys
from collections import OrderedDict
from pathlib import Path


class FoldError(ValueError):
    pass


def parameters(words):
    values = {}
    for word in words:
        if "=" not in word:
            raise FoldError(f"not a parameter: {word!r}")
        key, value = word.split("=", 1)
        try:
            values[key.lower()] = float(value)
        except ValueError:
            raise FoldError(f"parameter {word!r} is not a number") from None
    return values


def is_mos(words):
    return len(words) >= 6 and words[0][0] in "xX" and ("__nfet_" in words[5] or "__pfet_" in words[5])


def fold(text):
    """The folded netlist text, and the number of fingers and of devices."""
    out = []
    groups = OrderedDict()
    fingers = 0
    for line in text.splitlines():
        words = line.split()
        if line.startswith("+"):
            raise FoldError("continuation lines are not read; the netlist must hold one device a line")
        if not words or not is_mos(words):
            out.append(line)
            continue
        drain, gate, source, body, model = words[1:6]
        values = parameters(words[6:])
        for key in ("w", "l", "ad", "as", "pd", "ps"):
            if key not in values:
                raise FoldError(f"{words[0]}: no {key}")
        if values.get("nf", 1) != 1 or values.get("m", 1) != 1:
            raise FoldError(f"{words[0]}: already folded or multiplied")
        key = (model, values["l"], gate, body, frozenset((drain, source)))
        if key not in groups:
            groups[key] = {"name": words[0], "drain": drain, "source": source, "w": 0.0, "nf": 0,
                           "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0, "at": len(out)}
            out.append(None)
        group = groups[key]
        same_way = drain == group["drain"]
        group["w"] += values["w"]
        group["nf"] += 1
        group["ad"] += values["ad"] if same_way else values["as"]
        group["as"] += values["as"] if same_way else values["ad"]
        group["pd"] += values["pd"] if same_way else values["ps"]
        group["ps"] += values["ps"] if same_way else values["pd"]
        fingers += 1
    for (model, length, gate, body, _), group in groups.items():
        out[group["at"]] = (f"{group['name']} {group['drain']} {gate} {group['source']} {body} {model} "
                            f"w={group['w']:.6g} l={length:.6g} nf={group['nf']} "
                            f"ad={group['ad']:.6g} as={group['as']:.6g} pd={group['pd']:.6g} ps={group['ps']:.6g}")
    return "\n".join(out) + "\n", fingers, len(groups)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python -m ramvsum.fold MAGIC.spice FOLDED.spice", file=sys.stderr)
        return 2
    source, target = map(Path, argv)
    if not source.is_file():
        print(f"fold: no netlist {source}", file=sys.stderr)
        return 1
    try:
        text, fingers, devices = fold(source.read_text())
    except FoldError as error:
        print(f"fold: {source}: {error}", file=sys.stderr)
        return 1
    if fingers == 0:
        print(f"fold: {source} holds no MOS finger", file=sys.stderr)
        return 1
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(f"* folded from {source.name} by ramvsum/fold.py: {fingers} fingers into {devices} devices\n" + text)
    print(f"fold: {fingers} fingers into {devices} devices, {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
