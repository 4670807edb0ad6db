#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_responses.py    filter responses at the four Q settings
# ----------------------------------------------------------------------------
import sys

import numpy as np

from curves import (NETLIST, OUTPUTS, MeasError, command, covers, deck_code, magnitude_db,
                    make_folder, phase_deg, plot_main, read_ac, read_log, relative, revision,
                    run_folder, simulate_all, today, write_caption)
from model.decks import conditions

Q_SETTINGS  = {0: 0.5, 1: 0.71, 2: 1.0, 3: 2.0}
CORNER      = "tt"
CORNER_VDD  = 1.8
CORNER_TEMP = 27
F_LOW       = 1e6
F_HIGH      = 100e6
DB_RANGE    = (-40.0, 12.0)
COLOURS     = {"lp": "tab:blue", "bp": "tab:orange", "hp": "tab:green",
               "bs": "tab:red", "ap": "tab:purple"}


# ============================================================================
# Runs
# ============================================================================

def folder(build, q_set):
    return f"{build}/loop_q{q_set}"


def collect(build, run_benches):
    if run_benches:
        # The loop bench also carries rows with a stiff vcm source and rows at
        # other supplies and temperatures. Naming the bench's own source
        # impedance and the corner's supply and temperature keeps signoff sim
        # to that one run.
        source = f"{conditions()['rs_vcm']:g}"
        at = {"rs_vcm": source, "vdd": CORNER_VDD, "temp": CORNER_TEMP}
        jobs = [(command("loop", CORNER, folder(build, q), {"q_set": q, **at}),
                 f"{folder(build, q)}.log")
                for q in Q_SETTINGS]
        runs = simulate_all(jobs)
    else:
        runs = [read_log(f"{folder(build, q)}.log") for q in Q_SETTINGS]

    results = []
    for q_set, run in zip(Q_SETTINGS, runs):
        if not run.figures and not run.reason().startswith("the post of bench loop exited"):
            raise MeasError(f"loop at q_set {q_set} failed: {run.reason()}")
        frequency, outputs = read_ac(run_folder(run.out, "loop") / "ac_cal.dat")
        if not covers(frequency, F_LOW, F_HIGH):
            raise MeasError(f"{run.out}: sweep does not cover {F_LOW:g} to {F_HIGH:g} Hz")

        # The post fails at some Q settings while the deck itself is good, and
        # signoff sim then prints no figure, so the code is read from the deck.
        code = run.figures.get("code")
        code_source = "printed by signoff sim"
        if code is None:
            code = deck_code(run.out, "loop")
            code_source = "echoed by the deck, signoff sim printing no figures"
        results.append({"q_set": q_set, "run": run, "frequency": frequency,
                        "outputs": outputs, "code": int(round(code)),
                        "code_source": code_source})
    return results


# ============================================================================
# Figure
# ============================================================================

def draw(results, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.ticker import FuncFormatter

    make_folder(path)
    plt.rcParams.update({"font.size": 7, "axes.titlesize": 8, "lines.linewidth": 1.0})
    megahertz = FuncFormatter(lambda value, _: f"{value:g}")
    figure = plt.figure(figsize=(9.0, 6.0), dpi=100)
    grid = figure.add_gridspec(2, 3, hspace=0.38, wspace=0.28,
                               left=0.06, right=0.985, top=0.94, bottom=0.08)
    slots = [grid[0, 0], grid[0, 1], grid[0, 2], grid[1, 0]]

    for slot, result in zip(slots, results):
        axes = figure.add_subplot(slot)
        for name in OUTPUTS:
            axes.semilogx(result["frequency"] / 1e6, magnitude_db(result["outputs"][name]),
                          color=COLOURS[name], label=name)
        axes.set_title(f"Q = {Q_SETTINGS[result['q_set']]:g} (q_set {result['q_set']}, "
                       f"code {result['code']})")
        axes.set_xlim(F_LOW / 1e6, F_HIGH / 1e6)
        axes.xaxis.set_major_formatter(megahertz)
        axes.set_ylim(*DB_RANGE)
        axes.set_xlabel("frequency (MHz)")
        axes.set_ylabel("current gain (dB)")
        axes.grid(True, which="both", linewidth=0.3)
        if result is results[0]:
            axes.legend(loc="lower left", ncol=2, fontsize=6)

    axes = figure.add_subplot(grid[1, 1:])
    lowest = 0.0
    for result in results:
        phase = phase_deg(result["outputs"]["ap"])
        lowest = min(lowest, float(phase.min()))
        axes.semilogx(result["frequency"] / 1e6, phase,
                      label=f"Q = {Q_SETTINGS[result['q_set']]:g}")
    axes.set_title("all-pass phase")
    axes.set_xlim(F_LOW / 1e6, F_HIGH / 1e6)
    axes.xaxis.set_major_formatter(megahertz)
    axes.set_yticks(np.arange(90.0 * np.floor(lowest / 90.0), 1.0, 90.0))
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("phase (deg)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="lower left", fontsize=6)

    figure.savefig(path, dpi=100, pil_kwargs={"optimize": True})
    plt.close(figure)


def fitted(figures):
    if "f0_mhz" in figures and "q_bp" in figures:
        return f", f0 {figures['f0_mhz']:.4g} MHz, Q {figures['q_bp']:.3g}"
    return ""


def caption(results, png, path):
    lines = [
        f"Figure: {relative(png)}",
        "Magnitude of the lp, bp, hp, bs and ap output currents against the 1 A AC input,",
        "and the phase of the ap current, after calibration with the code held.",
        "",
        f"Source:  loop bench, ac_cal.dat, corner {CORNER}, no mismatch",
        f"Netlist: {NETLIST}",
        f"Commit:  {revision()}",
        f"Date:    {today()}",
        "",
        "The loop bench's rows are written for the Q setting of 1, so a run at another",
        "setting can miss them, and its pole-pair fit can fail at the lower Q settings",
        "while the AC data is complete. f0 and Q are the bench's pole pair where it",
        "printed them.",
        "",
        "Runs:",
    ]
    for result in results:
        run = result["run"]
        lines += [
            f"  q_set {result['q_set']} (Q {Q_SETTINGS[result['q_set']]:g}): code {result['code']} "
            f"({result['code_source']}){fitted(run.figures)}",
            *run.caption_lines(),
        ]
    write_caption(path, "tools/plot_responses.py", lines)


def main(argv=None):
    return plot_main(argv, "plot_responses", "filter responses from the loop bench at tt",
                     "run the loop bench for each q_set first, two at a time",
                     "doc/plots/responses.png", "doc/plots/responses.txt", collect, draw, caption)


if __name__ == "__main__":
    sys.exit(main())
