#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# reduce_extracted.py    merges parallel fingers of an extracted netlist
# ----------------------------------------------------------------------------
"""Merge the parallel MOS fingers of a Magic netlist and drop shorted dummies.

Usage: reduce_extracted.py EXTRACTED REDUCED

Magic gives every finger of a device as a transistor of its own, and every
dummy as one more. LVS merges them before it compares; this script makes the
same reduction for simulation. Fingers with the same four nets (drain and
source in either order), model, length and finger width become one transistor
with nf set to their count, and with the summed width, diffusion areas and
perimeters. The count must be kept: the kit's models are binned and fitted by
finger width, and a wide single finger simulates as a different device (the
core's f0 moved by 11% when the count was dropped). A dummy (drain, gate and
source on one net) is dropped. Capacitors, resistors and every wiring
capacitance are kept as they are. In the kit's mismatch model a threshold draw
scales as 1/sqrt(W L) of the whole device, so a merged device has the spread
of the mean of its fingers.
"""
import sys

MOS_MODELS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt",
              "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_lvt",
              "sky130_fd_pr__pfet_01v8_hvt")
SUMMED = ("w", "ad", "as", "pd", "ps")


# ============================================================================
# Parsing
# ============================================================================

SCALES = (("meg", 1e6), ("t", 1e12), ("g", 1e9), ("k", 1e3), ("m", 1e-3),
          ("u", 1e-6), ("n", 1e-9), ("p", 1e-12), ("f", 1e-15))


def number(text):
    """A SPICE value with an optional scale suffix."""
    lower = text.lower()
    for suffix, scale in SCALES:
        if lower.endswith(suffix):
            lower, factor = lower[: -len(suffix)], scale
            break
    else:
        factor = 1.0
    try:
        return float(lower) * factor
    except ValueError:
        raise SystemExit(f"reduce_extracted: unreadable value {text!r}")


def transistor(tokens):
    """Nets, model and sizes of a MOS line, or None for any other line."""
    if len(tokens) < 6 or not tokens[0].upper().startswith("X") or tokens[5] not in MOS_MODELS:
        return None
    sizes = {}
    for item in tokens[6:]:
        key, _, value = item.partition("=")
        sizes[key.lower()] = number(value)
    missing = [key for key in SUMMED + ("l",) if key not in sizes]
    if missing:
        raise SystemExit(f"reduce_extracted: {tokens[0]} has no {', '.join(missing)}")
    drain, gate, source, body = tokens[1:5]
    return drain, gate, source, body, tokens[5], sizes


# ============================================================================
# Reduction
# ============================================================================

def reduce(lines):
    """Reduced lines, and the counts of fingers read, devices kept and dummies dropped."""
    groups, out = {}, []
    fingers = dummies = 0
    for line in lines:
        device = transistor(line.split())
        if device is None:
            out.append(line)
            continue
        fingers += 1
        drain, gate, source, body, model, sizes = device
        if drain == gate == source:
            dummies += 1
            continue
        low, high = sorted((drain, source))
        key = (low, gate, high, body, model, sizes["l"], sizes["w"])
        if key not in groups:
            groups[key] = {name: 0.0 for name in SUMMED + ("nf",)}
            out.append(key)
        for name in SUMMED:
            groups[key][name] += sizes[name]
        groups[key]["nf"] += 1

    text = []
    for index, item in enumerate(out):
        if isinstance(item, str):
            text.append(item)
            continue
        low, gate, high, body, model, length, _ = item
        sizes = groups[item]
        fields = " ".join(f"{name}={sizes[name]:.6g}" for name in SUMMED)
        text.append(f"Xm{index} {low} {gate} {high} {body} {model} l={length:.6g} "
                    f"nf={sizes['nf']:.0f} {fields}\n")
    return text, fingers, len(groups), dummies


def main():
    if len(sys.argv) != 3:
        raise SystemExit(__doc__.strip().splitlines()[2])
    source, target = sys.argv[1:]
    with open(source) as handle:
        lines = handle.readlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise SystemExit(f"reduce_extracted: no subcircuit in {source}")
    text, fingers, kept, dummies = reduce(lines)
    if kept == 0:
        raise SystemExit(f"reduce_extracted: no transistor in {source}")
    with open(target, "w") as handle:
        handle.write(f"* reduced by tools/reduce_extracted.py from {source}\n")
        handle.writelines(text)
    print(f"reduce_extracted: {fingers} fingers, {kept} devices kept, {dummies} dummies dropped")


if __name__ == "__main__":
    main()
