#!/usr/bin/env python3
"""filter datasheet plots"""

import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path.cwd()))
from measure import figures, raw  # noqa: E402


def axes(title, xlabel, ylabel):
    fig, axis = plt.subplots(figsize=(5, 3.2), dpi=90)
    axis.set_title(title, fontsize=9)
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.grid(True, which="both", linewidth=0.3)
    return fig, axis


def save(fig, path):
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)
    print(f"plot_filter: wrote {path}")


def deck_temperature(path):
    """The last .temp card of a deck, which overrides the header's."""
    found = re.findall(r"^\.temp\s+([-+0-9.eE]+)", path.read_text(), re.M)
    if not found:
        sys.exit(f"plot_filter: no .temp in {path}")
    return float(found[-1])


def held_cutoffs(run):
    """Temperature and cutoff of the corner's run and of each held run at another temperature."""
    folders = [(run, run / "header.spice")]
    folders += [(folder, folder / "measurement.sp") for folder in sorted(run.iterdir())
                if (folder / "measurement.sp").is_file()]
    points = []
    for folder, deck in folders:
        ac = raw.read(folder / "ac.raw")[0]
        points.append((deck_temperature(deck), figures.cutoff_hz(ac["frequency"].real, ac["vout"])))
    return points


def main(target_folder, run_folders):
    runs = [Path(folder) for folder in run_folders]
    target = Path(target_folder)
    target.mkdir(parents=True, exist_ok=True)
    label = f"FDDTA extracted, {runs[0].name}"

    # plot the response at each corner
    fig, axis = axes("Calibrated response (FDDTA extracted)", "Frequency (Hz)", "Gain against 10 Hz (dB)")
    for run in runs:
        ac = raw.read(run / "ac.raw")[0]
        frequency = ac["frequency"].real
        reference = figures.gain_at(frequency, ac["vout"], 10.0)
        axis.semilogx(frequency, figures.gain_db(ac["vout"]) - reference, label=run.name)
    axis.axvline(250, color="grey", linewidth=0.5)
    axis.axhline(-3, color="grey", linewidth=0.5)
    axis.set_xlim(1, 2000)
    axis.set_ylim(-60, 5)
    axis.legend(fontsize=7)
    save(fig, target / "response.png")

    # plot the cutoff against temperature with each corner's code held
    fig, axis = axes("Cutoff with the code held (FDDTA extracted)", "Temperature (C)", "Cutoff (Hz)")
    for run in runs:
        points = sorted(held_cutoffs(run))
        axis.plot([t for t, _ in points], [f for _, f in points], marker="o", label=run.name)
    axis.axhspan(230, 270, color="grey", alpha=0.1)
    axis.set_xlim(-5, 85)
    axis.legend(fontsize=7)
    save(fig, target / "drift.png")

    # plot the input-referred noise of the first run
    noise = raw.read(runs[0] / "noise.raw")[0]
    fig, axis = axes(f"Input-referred noise ({label})", "Frequency (Hz)", "Noise (uV/sqrt(Hz))")
    axis.loglog(noise["frequency"].real, noise["inoise_spectrum"].real * 1e6)
    axis.axvspan(1, 250, color="grey", alpha=0.1)
    save(fig, target / "noise.png")

    # plot the tone of the first run
    tran = raw.read(runs[0] / "tran.raw")[0]
    fig, axis = axes(f"25 Hz tone, 20 mV peak in ({label})", "Time (ms)", "Differential output (mV)")
    axis.plot(tran["time"].real * 1e3, tran["vout"].real * 1e3)
    save(fig, target / "tone.png")


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit("usage: plot_filter.py TARGET_FOLDER RUN_FOLDER [RUN_FOLDER ...]")
    main(sys.argv[1], sys.argv[2:])
