#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_noise.py    input-referred noise density at tt and ss_hot
# ----------------------------------------------------------------------------
import sys

import numpy as np

from curves import (NETLIST, MeasError, command, covers, figure, make_folder, plot_main,
                    read_log, read_spectrum, relative, revision, run_folder, simulate_all,
                    today, write_caption)

CORNERS     = ("tt", "ss_hot")
F_LOW       = 1e3
F_HIGH      = 20e6
PRINTED     = ("code", "input_noise_na", "dr_db")


# ============================================================================
# Runs
# ============================================================================

def folder(build, corner):
    return f"{build}/noise_{corner}"


def collect(build, run_benches):
    if run_benches:
        jobs = [(command("noise", corner, folder(build, corner)), f"{folder(build, corner)}.log")
                for corner in CORNERS]
        runs = simulate_all(jobs)
    else:
        runs = [read_log(f"{folder(build, corner)}.log") for corner in CORNERS]

    results = []
    for corner, run in zip(CORNERS, runs):
        if not run.figures:
            raise MeasError(f"noise at {corner} printed no figures: {run.reason()}")
        frequency, density = read_spectrum(run_folder(run.out, "noise") / "noise_spectrum.dat")
        if not covers(frequency, F_LOW, F_HIGH):
            raise MeasError(f"{run.out}: spectrum does not cover {F_LOW:g} to {F_HIGH:g} Hz")
        printed = {name: figure(run.figures, name, f"noise at {corner}") for name in PRINTED}
        results.append({"corner": corner, "run": run, "frequency": frequency,
                        "density": density, **printed})
    return results


def rms_na(frequency, density):
    """Integrated noise of a density, trapezoidal in frequency, in nA."""
    power = density**2
    return 1e9 * float(np.sqrt(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(frequency))))


# ============================================================================
# Figure
# ============================================================================

def draw(results, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.ticker import FuncFormatter, NullFormatter

    make_folder(path)
    plt.rcParams.update({"font.size": 8, "lines.linewidth": 1.2})
    figure_, axes = plt.subplots(figsize=(7.5, 4.5), dpi=100)
    for result in results:
        axes.loglog(result["frequency"], 1e12 * result["density"],
                    label=f"{result['corner']} (code {int(result['code'])}, "
                          f"{result['input_noise_na']:.3g} nA rms)")
    axes.set_xlim(F_LOW, F_HIGH)
    axes.set_yticks([10, 20, 50, 100, 200, 500])
    axes.yaxis.set_major_formatter(FuncFormatter(lambda value, _: f"{value:g}"))
    axes.yaxis.set_minor_formatter(NullFormatter())
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input-referred current noise (pA/√Hz)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="upper right")
    figure_.tight_layout()
    figure_.savefig(path, dpi=100, pil_kwargs={"optimize": True})
    plt.close(figure_)


def caption(results, png, path):
    lines = [
        f"Figure: {relative(png)}",
        "Input-referred current noise density of the low-pass output after calibration,",
        "with the code held, from 1 kHz to 20 MHz.",
        "",
        "Source:  noise bench, noise_spectrum.dat (inoise_spectrum of .noise), no mismatch",
        f"Netlist: {NETLIST}",
        f"Commit:  {revision()}",
        f"Date:    {today()}",
        "",
        "Runs (input_noise_na and dr_db as printed by signoff sim, and in brackets the",
        "plotted density integrated here). ngspice integrates each step of the sweep with",
        "the gain at its upper end, so its total runs above the integral of its own density",
        "where the gain falls with frequency.",
    ]
    for result in results:
        lines += [
            f"  {result['corner']}: code {int(result['code'])}, "
            f"input_noise_na = {result['input_noise_na']:.4g} "
            f"({rms_na(result['frequency'], result['density']):.4g}), "
            f"dr_db = {result['dr_db']:.4g}",
            *result["run"].caption_lines(),
        ]
    write_caption(path, "tools/plot_noise.py", lines)


def main(argv=None):
    return plot_main(argv, "plot_noise", "input-referred noise density from the noise bench",
                     "run the noise bench at each corner first, two at a time",
                     "doc/plots/noise.png", "doc/plots/noise.txt", collect, draw, caption)


if __name__ == "__main__":
    sys.exit(main())
