# ----------------------------------------------------------------------------
# decks.py    block decks of the model run through ngspice
# ----------------------------------------------------------------------------
import os
import re
import subprocess
from pathlib import Path

from model.tables import ModelError, read_figures

ROOT = Path(__file__).resolve().parent.parent
TIMEOUT_S = 1800
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)
SEED_MISMATCH = 11


# ============================================================================
# Deck text
# ============================================================================

def flatten(path, depth=0):
    """Deck text with every project-relative .include typed in place."""
    if depth > 8:
        raise ModelError(f"{path}: includes nest too deep")
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ModelError(f"{path}: cannot read ({error.strerror})") from None
    lines = []
    for line in text.splitlines():
        match = INCLUDE.match(line)
        if match and not os.path.isabs(match.group(1)) and not match.group(1).startswith("$"):
            lines.append(flatten(ROOT / match.group(1), depth + 1))
        else:
            lines.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join(lines)


def body(path):
    """A bench deck without its title line and .end, for the model's own header."""
    text = flatten(ROOT / path)
    lines = text.splitlines()[1:]
    while lines and lines[-1].strip().lower() in ("", ".end"):
        lines.pop()
    return "\n".join(lines) + "\n"


def mismatch_header(header_text):
    """The corner's header with the kit's mismatch switched on and a fixed seed."""
    text, count = re.subn(r"(?m)^\.param MC_MM_SWITCH=0\s*$", ".param MC_MM_SWITCH=1", header_text)
    if count != 1:
        raise ModelError("header: no MC_MM_SWITCH=0 line to switch on")
    text, count = re.subn(r"(?m)^(\.option .*\bseed=)\d+", rf"\g<1>{SEED_MISMATCH}", text)
    if count != 1:
        raise ModelError("header: no seed line")
    return text


# ============================================================================
# Runs
# ============================================================================

class Runner:
    def __init__(self, folder, header, netlist):
        self.folder = Path(folder)
        self.header = Path(header).resolve()
        self.netlist = Path(netlist).resolve()
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise ModelError(f"{path}: no such file")

        # signoff's start-up file sets the compatibility mode in which every
        # bench runs; without it the fast cell's gm reads about 30% low
        start_up = Path(os.environ.get("SPICE_USERINIT_DIR", "")) / ".spiceinit"
        if not start_up.is_file() or "ngbehavior" not in start_up.read_text():
            raise ModelError("no signoff start-up file in SPICE_USERINIT_DIR; run the model through signoff")

    def run(self, name, text, mismatch=False):
        """Run one deck in a folder of its own; return its figures and folder."""
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        header = self.header
        if mismatch:
            header = folder / "header.spice"
            header.write_text(mismatch_header(self.header.read_text()))
        deck = folder / "run.sp"
        deck.write_text(f"* model {name}\n.include {header}\n.include {self.netlist}\n{text}.end\n")
        log = folder / "run.log"
        try:
            result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True,
                                    text=True, timeout=TIMEOUT_S)
        except FileNotFoundError:
            raise ModelError("ngspice is not on PATH") from None
        except subprocess.TimeoutExpired:
            raise ModelError(f"{name}: ngspice ran past {TIMEOUT_S} s") from None
        log.write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise ModelError(f"{name}: ngspice exited with {result.returncode}, see {log}")
        for line in (result.stdout + result.stderr).splitlines():
            if line.lower().startswith("error") or "error:" in line.lower():
                raise ModelError(f"{name}: '{line.strip()}', see {log}")
        return read_figures(result.stdout, str(log)), folder
