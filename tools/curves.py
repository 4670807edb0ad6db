# ----------------------------------------------------------------------------
# curves.py    bench runs and readers for the datasheet plots
# ----------------------------------------------------------------------------
import argparse
import concurrent.futures
import datetime
import math
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from meas import MeasError, read_wrdata  # noqa: E402

CONFIG          = "signoff/llanotune.toml"
OUTPUTS         = ("lp", "bp", "hp", "bs", "ap")
AC_VECTORS      = OUTPUTS + ("in",)
PARALLEL_RUNS   = 2
RUN_TIMEOUT_S   = 3600

NETLIST = ("extracted core (capacitance only, parallel fingers merged); "
           "schematics of the DAC, comparator, logic interface and kit cells")

SUMMARY = re.compile(r"^(\S+) \S+(?: \S+=\S+)*: (.*)$")
ITEM    = re.compile(r"^([A-Za-z_][A-Za-z0-9_.]*)=(\S+)$")
COMMAND = "command: "
STATUS  = "exit status: "


# ============================================================================
# Run record
# ============================================================================

class Run:
    """One signoff sim run: its command, exit status, printed text and folder."""

    def __init__(self, command, status, output, out):
        self.command = command
        self.bench = command.split()[3]
        self.status = status
        self.output = output
        self.out = pathlib.Path(out)

    @property
    def figures(self):
        return read_printed(self.output, self.bench)

    def missed(self):
        return re.findall(r"^row (\S+), missed", self.output, flags=re.MULTILINE)

    def reason(self):
        """The error that signoff sim printed for the run, else the rows it missed."""
        errors = []
        for line in self.output.splitlines():
            match = SUMMARY.match(line.strip())
            if match and match.group(1) == self.bench and not ITEM.match(match.group(2).split(", ")[0]):
                errors.append(match.group(2))
        if self.status == "timed out":
            errors.insert(0, f"timed out after {RUN_TIMEOUT_S} s")
        if errors:
            text = "; ".join(errors)
        elif self.missed():
            text = "rows missed: " + ", ".join(self.missed())
        else:
            lines = [line.strip() for line in self.output.splitlines() if line.strip()]
            text = lines[0] if lines else "no output"
        return text if len(text) <= 240 else text[:237] + "..."

    def caption_lines(self):
        """The run's command and exit status, as a caption lists them."""
        return [f"    {self.command}",
                f"    exit status {self.status}" + (f" ({self.reason()})" if self.status != 0 else "")]


# ============================================================================
# Readers
# ============================================================================

def read_ac(path):
    """Frequency and the five complex output currents of the loop bench's AC file.

    The file's last vector, the current into the iin pin, is not plotted.
    """
    frequency, values = read_wrdata(path, len(AC_VECTORS), complex_values=True)
    if np.any(frequency <= 0.0) or np.any(np.diff(frequency) <= 0.0):
        raise MeasError(f"{path}: frequency column is not positive and rising")
    return frequency, {name: values[:, index] for index, name in enumerate(OUTPUTS)}


def magnitude_db(values):
    magnitude = np.abs(values)
    if np.any(magnitude <= 0.0) or not np.all(np.isfinite(magnitude)):
        raise MeasError("zero or non-finite value in a magnitude")
    return 20.0 * np.log10(magnitude)


def phase_deg(values):
    """Unwrapped phase, starting in (-180, 180]."""
    return np.degrees(np.unwrap(np.angle(values)))


def read_spectrum(path):
    """Frequency and input-referred noise density from 'wrdata FILE inoise_spectrum'."""
    frequency, values = read_wrdata(path, 1, complex_values=False)
    density = values[:, 0]
    if np.any(frequency <= 0.0) or np.any(np.diff(frequency) <= 0.0):
        raise MeasError(f"{path}: frequency column is not positive and rising")
    if np.any(density <= 0.0) or not np.all(np.isfinite(density)):
        raise MeasError(f"{path}: noise density not positive and finite")
    return frequency, density


def covers(frequency, low, high):
    """True when a sweep spans low to high, allowing the last step to stop short of high."""
    if len(frequency) < 2:
        return False
    last_step = frequency[-1] / frequency[-2]
    return frequency[0] <= low * 1.001 and frequency[-1] * last_step >= high * 0.999


def read_printed(text, bench):
    """Figures of one run from the line 'BENCH CORNER [PARAM=VALUE]: name=number, ...'.

    signoff sim prints such a line only when the deck and its post ran; an
    error takes the same prefix with a message in place of the figures.
    """
    found = []
    for line in text.splitlines():
        match = SUMMARY.match(line.strip())
        if not match or match.group(1) != bench:
            continue
        items = match.group(2).split(", ")
        if not ITEM.match(items[0]):
            continue
        figures = {}
        for item in items:
            parts = ITEM.match(item)
            if not parts:
                raise MeasError(f"{bench}: cannot read '{item[:60]}' in the printed figures")
            try:
                value = float(parts.group(2))
            except ValueError:
                raise MeasError(f"{bench}: '{parts.group(1)}' printed as '{parts.group(2)}', "
                                f"which is no number") from None
            if not math.isfinite(value):
                raise MeasError(f"{bench}: '{parts.group(1)}' printed as {parts.group(2)}")
            figures[parts.group(1)] = value
        found.append(figures)
    if len(found) > 1:
        raise MeasError(f"{bench}: {len(found)} lines of figures printed, expected 1")
    return found[0] if found else {}


def figure(figures, name, where):
    if name not in figures:
        raise MeasError(f"{where}: no '{name}' printed")
    return figures[name]


def read_log(path):
    """A run saved by simulate: command first, exit status last."""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise MeasError(f"{path}: no such file") from None
    if len(lines) < 2 or not lines[0].startswith(COMMAND) or not lines[-1].startswith(STATUS):
        raise MeasError(f"{path}: not a complete run log (command and exit status lines)")
    status = lines[-1][len(STATUS):].strip()
    if status != "timed out":
        try:
            status = int(status)
        except ValueError:
            raise MeasError(f"{path}: exit status '{status}' is no number") from None
    command = lines[0][len(COMMAND):]
    out = command.split("--out ")[-1].split()[0] if "--out " in command else ""
    if not out:
        raise MeasError(f"{path}: command has no --out folder")
    return Run(command, status, "\n".join(lines[1:-1]) + "\n", ROOT / out)


# ============================================================================
# Runs
# ============================================================================

def command(bench, corner, out, at=None):
    words = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "-j", "1"]
    # one --at per parameter, because signoff sim reads commas as a sweep
    for name, value in (at or {}).items():
        words += ["--at", f"{name}={value}"]
    return words + ["--out", str(out)]


def simulate(words, log):
    """Run one signoff sim command from the project root and save its log."""
    try:
        result = subprocess.run(words, cwd=ROOT, capture_output=True, text=True,
                                timeout=RUN_TIMEOUT_S)
        status, output = result.returncode, result.stdout + result.stderr
    except OSError as error:
        raise MeasError(f"{words[0]}: {error.strerror}") from None
    except subprocess.TimeoutExpired as expired:
        status, output = "timed out", expired.stdout or ""
        if isinstance(output, bytes):
            output = output.decode(errors="replace")
    text = output if output.endswith("\n") or not output else output + "\n"
    pathlib.Path(log).parent.mkdir(parents=True, exist_ok=True)
    pathlib.Path(log).write_text(f"{COMMAND}{' '.join(words)}\n{text}{STATUS}{status}\n")
    return read_log(log)


def simulate_all(jobs):
    """Run (words, log) pairs, two at a time, and return their runs in order."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        return list(pool.map(lambda job: simulate(*job), jobs))


def run_folder(out, bench):
    """The one corner folder that signoff sim left for a bench under --out."""
    folders = sorted(path for path in (pathlib.Path(out) / "spec" / bench).glob("*") if path.is_dir())
    if len(folders) != 1:
        raise MeasError(f"{out}: {len(folders)} run folders of bench {bench}, expected 1")
    return folders[0]


def deck_code(out, bench):
    """Code echoed by the calibration steps in the deck's own log."""
    log = run_folder(out, bench) / "run.log"
    try:
        text = log.read_text(errors="replace")
    except FileNotFoundError:
        raise MeasError(f"{log}: no such file") from None
    codes = re.findall(r"^code = (\S+)$", text, flags=re.MULTILINE)
    if len(codes) != 1:
        raise MeasError(f"{log}: {len(codes)} 'code =' lines, expected 1")
    try:
        return int(codes[0])
    except ValueError:
        raise MeasError(f"{log}: code printed as '{codes[0]}'") from None


# ============================================================================
# Captions
# ============================================================================

def revision():
    def git(*words):
        result = subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True)
        if result.returncode not in (0, 1):
            raise MeasError(f"git {' '.join(words)}: {result.stderr.strip()}")
        return result

    head = git("rev-parse", "--short", "HEAD")
    if head.returncode != 0:
        raise MeasError("git rev-parse: no commit")
    dirty = git("diff", "--quiet", "HEAD").returncode == 1
    return head.stdout.strip() + ("-dirty" if dirty else "")


def today():
    return datetime.date.today().isoformat()


def relative(path):
    path = pathlib.Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def make_folder(path):
    pathlib.Path(path).parent.mkdir(parents=True, exist_ok=True)


def write_caption(path, script, lines):
    header = [f"{pathlib.Path(path).name}    generated by {script}", ""]
    make_folder(path)
    pathlib.Path(path).write_text("\n".join(header + lines) + "\n")


# ============================================================================
# Command line of the plot scripts
# ============================================================================

def plot_main(argv, prog, description, simulate_help, png, caption_path, collect, draw, caption):
    parser = argparse.ArgumentParser(prog=prog, description=description)
    parser.add_argument("--build", default="build/curves", help="run folders (default %(default)s)")
    parser.add_argument("--simulate", action="store_true", help=simulate_help)
    parser.add_argument("--png", default=png)
    parser.add_argument("--caption", default=caption_path)
    arguments = parser.parse_args(argv)

    try:
        results = collect(arguments.build, arguments.simulate)
        draw(results, arguments.png)
        caption(results, arguments.png, arguments.caption)
    except MeasError as error:
        print(f"{prog}: error: {error}", file=sys.stderr)
        return 1
    print(f"wrote {arguments.png} and {arguments.caption}")
    return 0
