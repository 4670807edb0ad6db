# ----------------------------------------------------------------------------
# decks.py    block decks of the model run through ngspice
# ----------------------------------------------------------------------------
import ast
import math
import os
import re
import subprocess
from pathlib import Path

from model.tables import ModelError, read_figures

ROOT = Path(__file__).resolve().parent.parent
TIMEOUT_S = 1800
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)
SEED_MISMATCH = 11

CONDITIONS = ROOT / "benches" / "include" / "conditions.inc"
CONDITION_NAMES = ("vcm", "vrst", "vthr", "dv_cal", "vmid")
PARAM = re.compile(r"^\.param\s+([A-Za-z_]\w*)\s*=\s*(\S.*?)\s*$", re.IGNORECASE)
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?$", re.IGNORECASE)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
OPERATORS = {ast.Add: lambda a, b: a + b, ast.Sub: lambda a, b: a - b,
             ast.Mult: lambda a, b: a * b, ast.Div: lambda a, b: a / b}


# ============================================================================
# Bench conditions
# ============================================================================

def spice_number(text):
    match = NUMBER.match(text)
    if not match:
        return None
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def evaluate(text, known):
    """A brace expression of the conditions: numbers, known names, + - * / and floor."""
    def value(node):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id in known:
            return known[node.id]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.left), value(node.right))
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, ast.USub):
            return -value(node.operand)
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id == "floor" \
                and len(node.args) == 1 and not node.keywords:
            return float(math.floor(value(node.args[0])))
        raise ValueError
    return value(ast.parse(text, mode="eval").body)


def conditions(path=CONDITIONS):
    """Every .param of the conditions include, by name, in SI units."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ModelError(f"{path}: cannot read ({error.strerror})") from None
    values = {}
    for line in text.splitlines():
        if not line.lower().startswith(".param"):
            continue
        match = PARAM.match(line)
        if not match:
            raise ModelError(f"{path}: '{line}' is not one name = value")
        name, word = match.group(1).lower(), match.group(2)
        number = spice_number(word)
        if number is None and word.startswith("{") and word.endswith("}"):
            try:
                number = evaluate(word[1:-1], values)
            except (SyntaxError, ValueError, ZeroDivisionError):
                number = None
        if number is None or not math.isfinite(number):
            raise ModelError(f"{path}: '{line}' is not a number or an expression of the names above it")
        values[name] = number
    missing = [name for name in CONDITION_NAMES if name not in values]
    if missing:
        raise ModelError(f"{path}: no {', '.join(missing)}")
    return values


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
