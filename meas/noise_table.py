# ----------------------------------------------------------------------------
# noise_table.py    input-referred noise by block from .noise
# ----------------------------------------------------------------------------
import argparse
import re
import sys
from collections import defaultdict

from meas import MeasError, print_figures, resolve, run

LINE = re.compile(r"^inoise_total(?:[._](\S+))?\s*=\s*(\S+)$")
FLICKER = "1overf"


# ============================================================================
# Input
# ============================================================================

def read_sources(path):
    """Integrated input noise of every generator, from 'print all > FILE' in the noise2 plot."""
    try:
        with open(path) as handle:
            lines = [line.strip() for line in handle if line.strip()]
    except OSError as error:
        raise MeasError(f"{path}: {error.strerror}") from error

    total = None
    sources = {}
    for line in lines:
        if line.startswith("onoise_total"):
            continue
        match = LINE.match(line)
        if not match:
            raise MeasError(f"{path}: cannot read line '{line[:60]}'")
        try:
            value = float(match.group(2))
        except ValueError as error:
            raise MeasError(f"{path}: '{match.group(2)}' is no number") from error
        if value < 0.0:
            raise MeasError(f"{path}: negative noise for {match.group(1)}")
        if match.group(1) is None:
            total = value
        else:
            sources[match.group(1)] = value
    if total is None or total <= 0.0:
        raise MeasError(f"{path}: no inoise_total")
    if not sources:
        raise MeasError(f"{path}: no noise generator listed")
    return total, sources


# ============================================================================
# Grouping
# ============================================================================

def block_of(device):
    """Instance path of a device down to its OTA or block, e.g. xdut.xcore.xota3."""
    path = device.split(".")[1:-1] if device[:2] in ("m.", "r.", "c.") else device.split(".")[:-1]
    path = [part for part in path if part.startswith("x")]
    return ".".join(path[:3]) if path else device


def table(total, sources):
    """Share of the input noise power by block, and the flicker share."""
    # a generator is named after its device with one more '_' or '.' field
    generators = {name for name in sources
                  if any(name.rsplit(mark, 1)[0] in sources for mark in "._" if mark in name)}
    devices = [name for name in sources if name not in generators]
    shares = defaultdict(float)
    for device in devices:
        shares[block_of(device)] += (sources[device] / total) ** 2 * 100.0
    flicker = sum((sources[name] / total) ** 2 for name in generators if name.endswith("_" + FLICKER) or name.endswith("." + FLICKER)) * 100.0
    return dict(sorted(shares.items(), key=lambda item: -item[1])), flicker


def figure_name(block):
    return "noise_pct_" + re.sub(r"[^a-z0-9]+", "_", block.lower()).strip("_")


def measure_file(path, top):
    total, sources = read_sources(path)
    shares, flicker = table(total, sources)
    figures = {"noise_flicker_pct": flicker}
    for block, share in list(shares.items())[:top]:
        figures[figure_name(block)] = share
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="noise_table",
                                     description="input noise by block from the noise2 plot")
    parser.add_argument("file")
    parser.add_argument("--top", type=int, default=8)
    arguments = parser.parse_args(argv)
    return run("noise_table", lambda: measure_file(resolve(arguments.file), arguments.top))


if __name__ == "__main__":
    sys.exit(main())
