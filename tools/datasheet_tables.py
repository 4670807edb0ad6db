#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# datasheet_tables.py    results table of the datasheet from a signoff run
# ----------------------------------------------------------------------------
import argparse
import csv
import re
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")

# where each bench's figures come from
SOURCES = {
    "loop": "extracted", "thd": "extracted", "noise": "extracted", "power": "extracted",
    "replica": "extracted", "search": "extracted", "qspread": "extracted", "core": "extracted",
    "stability": "schematic", "comp": "schematic", "span": "schematic", "leg": "schematic",
    "ota": "schematic", "model": "model", "logic": "RTL", "flow": "flow",
}


class TableError(Exception):
    pass


# ============================================================================
# Input
# ============================================================================

def read_rows(configs):
    """Every [[spec]] row of the configurations and the files they include."""
    rows = {}
    for config in configs:
        for path in (config, *included(config)):
            data = tomllib.loads(Path(path).read_text())
            for row in data.get("spec", []):
                rows[row["name"]] = row
    return rows


def included(config):
    data = tomllib.loads(Path(config).read_text())
    return [ROOT / data["include"]] if "include" in data else []


def read_values(path):
    """(row, corner) -> values, from a run's values.csv."""
    values = defaultdict(list)
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
                raise TableError(f"{path}: not a values table")
            for record in reader:
                corner = corner_of(record["where"], path)
                try:
                    values[(record["row"], corner)].append(float(record["value"]))
                except ValueError:
                    raise TableError(f"{path}: '{record['value']}' is not a number") from None
    except OSError as error:
        raise TableError(f"{path}: {error.strerror}") from None
    return values


def corner_of(where, path):
    for corner in sorted(CORNERS, key=len, reverse=True):
        if where == corner or re.match(rf"^{corner}\b|^{corner}[^a-z]", where):
            return corner
    raise TableError(f"{path}: no corner in '{where}'")


# ============================================================================
# Table
# ============================================================================

def limit_text(row):
    low, high = row.get("min"), row.get("max")
    unit = f" {row['unit']}" if row.get("unit") else ""
    if low is not None and high is not None:
        return f"{low:g} to {high:g}{unit}"
    if low is not None:
        return f"at least {low:g}{unit}"
    if high is not None:
        return f"at most {high:g}{unit}"
    return "reported"


def margin(row, numbers):
    """Least distance inside the limits over all values; negative where missed."""
    distances = []
    for value in numbers:
        if row.get("min") is not None:
            distances.append(value - row["min"])
        if row.get("max") is not None:
            distances.append(row["max"] - value)
    return min(distances) if distances else None


def cell(numbers, sampled=False):
    if not numbers:
        return "no value"
    if len(numbers) == 1 and not sampled:
        return f"{numbers[0]:.4g}"
    return f"{min(numbers):.4g} to {max(numbers):.4g} ({len(numbers)})"


def table(rows, values, samples):
    header = ["Row", "Limit", *CORNERS, "Margin", "Source", "Status"]
    lines = []
    for name, row in rows.items():
        corners = row.get("corners", list(CORNERS))
        if row.get("statistic"):
            # one figure over all samples, at the corners that have samples
            corners = [corner for corner in CORNERS if (name, corner) in values]
        cells, everything, lost = [], [], 0
        for corner in CORNERS:
            numbers = values.get((name, corner), [])
            if not numbers and row.get("samples") and not row.get("statistic") and corner in corners:
                numbers, missing = samples(row, corner)
                lost += missing
            everything += numbers
            sampled = bool(row.get("samples")) and not row.get("statistic")
            cells.append(cell(numbers, sampled) if corner in corners else "")
        bench = row["figure"].split(".")[0]
        found = margin(row, everything)
        lines.append([name, limit_text(row), *cells,
                      "" if found is None else f"{found:.3g}",
                      SOURCES.get(bench, bench), status_of(row, found, everything, lost)])
    return header, lines


def status_of(row, found, numbers, lost):
    if not numbers:
        words = "no value"
    elif lost:
        words = f"missed, {lost} samples without a value"
    elif found is None:
        words = "reported"
    else:
        words = "met" if found >= 0 else "missed"
    return words + (" (stretch)" if row.get("stretch") else "")


def sample_values(run, row, corner):
    """A sampled row's figure from each sample run of its bench; (values, runs without one)."""
    bench, figure = row["figure"].split(".")
    folder = Path(run) / "llanotune" / "spec" / bench
    values, missing = [], 0
    for number in range(1, row["samples"] + 1):
        run_folder = folder / f"{corner}_sample_{number}"
        if not run_folder.is_dir():
            raise TableError(f"{run_folder}: missing")
        figures = {}
        for log in ("run.log", "post.log"):
            if (run_folder / log).is_file():
                figures.update(printed(run_folder, (log,)))
        if figure in figures:
            values.append(figures[figure])
        else:
            missing += 1
    return values, missing


def rst(header, lines):
    widths = [max(len(str(item)) for item in column) for column in zip(header, *lines)]
    rule = "  ".join("=" * width for width in widths)
    text = [rule, "  ".join(item.ljust(width) for item, width in zip(header, widths)), rule]
    text += ["  ".join(str(item).ljust(width) for item, width in zip(line, widths)).rstrip() for line in lines]
    text.append(rule)
    return "\n".join(text) + "\n"


# ============================================================================
# Figures printed by the benches at each corner, no mismatch
# ============================================================================

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(-?[0-9.]+(?:e[+-]?\d+)?)\s*$")


def printed(folder, logs):
    figures = {}
    for log in logs:
        path = folder / log
        if not path.is_file():
            raise TableError(f"{path}: missing")
        for line in path.read_text().splitlines():
            match = FIGURE.match(line)
            if match:
                figures[match.group(1)] = float(match.group(2))
    return figures


def corner_table(run, bench, logs, columns):
    """One line per corner of the figures that a bench printed, nominal run."""
    lines = []
    for corner in CORNERS:
        figures = printed(Path(run) / "llanotune" / "spec" / bench / corner, logs)
        missing = [name for name, _ in columns if name not in figures]
        if missing:
            raise TableError(f"{bench} at {corner}: no {', '.join(missing)}")
        lines.append([corner] + [style.format(figures[name]) for name, style in columns])
    return lines


CALIBRATION = [("code", "{:.0f}"), ("cal_time_us", "{:.3g}"), ("f0_mhz", "{:.4g}"), ("q_bp", "{:.3g}"),
               ("f0_uncal_mhz", "{:.4g}")]
MODEL = [("code", "{:.0f}"), ("f0_mhz", "{:.4g}"), ("f0_exact_mhz", "{:.4g}"), ("q_bp", "{:.3g}"),
         ("loop_code", "{:.0f}"), ("loop_f0_mhz", "{:.4g}"), ("f0_error_signed_pct", "{:+.2f}"),
         ("f0_spread_3sigma_pct", "{:.2f}"), ("f0_within_4pct_pct", "{:.1f}"), ("dr_db", "{:.1f}")]


def pending_table(path):
    """signoff/pending as a list table: key, then its best figure and reason."""
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 25 75", "",
             "   * - Row", "     - Best figure and reason"]
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        if not line.strip():
            continue
        fields = line.split(None, 1)
        if len(fields) != 2:
            raise TableError(f"{path}:{number}: a row needs a key and a reason")
        lines += [f"   * - {fields[0]}", f"     - {fields[1]}"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="build/signoff folder of the run")
    parser.add_argument("--run-name", required=True, help="the run, as the table caption names it")
    parser.add_argument("--out", default=str(ROOT / "doc" / "results.rst"))
    args = parser.parse_args(argv)

    sections = []
    for config in ("llanotune", "core"):
        folder = Path(args.run) / config / "spec"
        rows = read_rows([ROOT / "signoff" / f"{config}.toml"])
        values = read_values(folder / "values.csv")
        header, lines = table(rows, values, lambda row, corner: sample_values(args.run, row, corner))
        sections.append((config, rst(header, lines)))

    text = [f".. generated by tools/datasheet_tables.py from {args.run_name}; do not edit\n"]
    for config, body in sections:
        text += [f"\nConfiguration signoff/{config}.toml:\n\n", body]
    Path(args.out).write_text("".join(text))

    calibration = corner_table(args.run, "loop", ("run.log", "post.log"), CALIBRATION)
    model = corner_table(args.run, "model", ("command.log",), MODEL)
    stamp = f".. generated by tools/datasheet_tables.py from {args.run_name}; do not edit\n\n"
    Path(args.out).with_name("results_calibration.rst").write_text(
        stamp + rst(["Corner", "Code", "Cal. time (us)", "f0 (MHz)", "Q", "f0 at code 32 (MHz)"], calibration))
    Path(args.out).with_name("results_pending.rst").write_text(
        stamp.replace(f"from {args.run_name}", "from signoff/pending") + pending_table(ROOT / "signoff" / "pending"))
    Path(args.out).with_name("results_model.rst").write_text(
        stamp + rst(["Corner", "Model code", "Model f0", "Exact root", "Model Q", "Loop code", "Loop f0",
                     "Error (%)", "3 sigma (%)", "Within 4% (%)", "Model DR (dB)"], model))


if __name__ == "__main__":
    try:
        main()
    except TableError as error:
        print(f"datasheet_tables: {error}", file=sys.stderr)
        sys.exit(1)
