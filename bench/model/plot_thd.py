#!/usr/bin/env python3
"""model THD plot"""

import importlib.util
import re
import sys
from pathlib import Path

import numpy as np
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))

from model.ladder import Ladder  # noqa: E402

SPEC = importlib.util.spec_from_file_location("model_tb", ROOT / "bench/model/model_tb.py")
model_tb = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(model_tb)

TEMPERATURES = {"tt_27C": 27.0, "ss_0C": 0.0, "ff_70C": 70.0}
PEAKS = np.linspace(5e-3, 80e-3, 16)


def transistor_tones(log):
    """The transistor ladder's THD at its tones, from the bench's printed figures."""
    found = re.findall(r"^thd_(\d+)mv_db = ([-+0-9.eE]+)", log.read_text(), re.M)
    if not found:
        sys.exit(f"plot_thd: no transistor tones in {log}")
    return [(float(peak) * 1e-3, float(thd)) for peak, thd in found]


def main(target, folders):
    fig, axis = plt.subplots(figsize=(5, 3.2), dpi=90)
    for folder in map(Path, folders):
        corner = folder.name
        if corner not in TEMPERATURES:
            sys.exit(f"plot_thd: {folder} is not a corner's run folder")

        # rebuild the model from the bench's own results and sweep the tone
        print(f"plot_thd: {corner}", flush=True)
        ladder = Ladder(model_tb.read_blocks(folder, TEMPERATURES[corner]))
        thd = [ladder.thd_db(peak, 25.0) for peak in PEAKS]
        line, = axis.plot(PEAKS * 1e3, thd, label=f"{corner}, model")
        tones = transistor_tones(folder / "command.log")
        axis.plot([p * 1e3 for p, _ in tones], [t for _, t in tones], "o", color=line.get_color(),
                  label=f"{corner}, transistors")

    axis.axhline(-40, color="grey", linewidth=0.5)
    axis.set_title("THD at 25 Hz against input (FDDTA extracted)", fontsize=9)
    axis.set_xlabel("Input, peak differential (mV)")
    axis.set_ylabel("THD (dB)")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=6)
    fig.tight_layout()
    fig.savefig(target)
    plt.close(fig)
    print(f"plot_thd: wrote {target}")


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit("usage: plot_thd.py TARGET_PNG RUN_FOLDER [RUN_FOLDER ...]")
    main(sys.argv[1], sys.argv[2:])
