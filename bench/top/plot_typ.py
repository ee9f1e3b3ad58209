#!/usr/bin/env python3
"""typical transient plot"""

import importlib.util
import sys
from pathlib import Path

import numpy as np

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))
from measure import raw  # noqa: E402

SPEC = importlib.util.spec_from_file_location("typ_tb", ROOT / "bench/top/typ_tb.py")
typ_tb = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(typ_tb)

BITS = 7


def main(run_folder, target):
    run = Path(run_folder)
    target = Path(target)
    print(f"plot_typ: reading {run / 'typ.raw'}", flush=True)
    try:
        record = raw.read(run / "typ.raw")[0]
    except raw.RawError as error:
        sys.exit(f"plot_typ: {error}")
    time_ms = record["time"].real * 1e3
    rail = record["v(xdut.vcore)"].real
    done = record["v(done)"].real
    bits = [record[f"v(code{k})"].real for k in range(BITS)]
    vout_mv = record["vout"].real * 1e3

    # rebuild the code from its lines
    # The threshold is half the highest logic level in the record, which is the
    # supply, since reset drives code6 high.
    threshold = max(np.max(line) for line in bits + [done]) / 2
    code = sum((line > threshold).astype(int) << k for k, line in enumerate(bits))
    rising = np.flatnonzero((done[:-1] <= threshold) & (done[1:] > threshold))

    fig, (rail_axis, code_axis, out_axis) = plt.subplots(3, 1, sharex=True, figsize=(7, 6.5), dpi=100)
    fig.suptitle(f"Typical transient, {run.name} (FDDTA extracted, other blocks schematic)", fontsize=10)

    # draw the core rail, scaled to its steps after reset release
    rail_axis.plot(time_ms, rail, linewidth=0.8)
    rail_axis.set_ylabel("Core rail vcore (V)")
    released = rail[time_ms >= typ_tb.filter_tb.RESET_RELEASE * 1e3]
    margin = 0.1 * (released.max() - released.min())
    rail_axis.set_ylim(released.min() - margin, released.max() + margin)

    # draw the code and done
    code_axis.step(time_ms, code, where="post", linewidth=0.8, label="code")
    code_axis.set_ylabel("Code")
    code_axis.set_ylim(-4, 2 ** BITS + 3)
    done_axis = code_axis.twinx()
    done_axis.plot(time_ms, done, color="tab:orange", linewidth=0.8, label="done")
    done_axis.set_ylabel("done (V)")
    if rising.size:
        at = time_ms[rising[0] + 1]
        final = code[-1]
        code_axis.axvline(at, color="grey", linestyle="--", linewidth=0.6)
        code_axis.annotate(f"done at {at:.2f} ms, code {final}", (at, final),
                           xytext=(6, 6), textcoords="offset points", fontsize=8)
    lines = code_axis.get_lines()[:1] + done_axis.get_lines()
    code_axis.legend(lines, [line.get_label() for line in lines], fontsize=8, loc="lower right")

    # draw the output tone
    out_axis.plot(time_ms, vout_mv, linewidth=0.8)
    tone_ms = typ_tb.TONE_START * 1e3
    out_axis.axvline(tone_ms, color="grey", linestyle="--", linewidth=0.6)
    out_axis.annotate(f"25 Hz tone from {tone_ms:g} ms", (tone_ms, 0), xytext=(6, 6),
                      textcoords="offset points", fontsize=8)
    out_axis.set_ylabel("Output out_p - out_n (mV)")
    out_axis.set_xlabel("Time (ms)")

    for axis in (rail_axis, code_axis, out_axis):
        axis.grid(True, linewidth=0.3)
    out_axis.set_xlim(time_ms[0], time_ms[-1])

    # write the figure
    target.parent.mkdir(parents=True, exist_ok=True)
    fig.tight_layout()
    fig.savefig(target)
    plt.close(fig)
    print(f"plot_typ: wrote {target}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_typ.py RUN_FOLDER PNG")
    main(sys.argv[1], sys.argv[2])
