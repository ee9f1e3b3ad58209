#!/usr/bin/env python3
"""typical transient testbench"""

import importlib.util
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))

from measure import figures, raw  # noqa: E402

SPEC = importlib.util.spec_from_file_location("filter_tb", ROOT / "bench/filter/filter_tb.py")
filter_tb = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(filter_tb)

TONE_START = 19e-3
STOP = 65e-3
WATCH = "cal_sar_watch: "


def typ_deck(header, netlist, vdd, vref, logic_vvp, clock):
    codes = " ".join(f"v(code{k})" for k in range(7))
    return f"""* arum_gyre typical transient: supply ramp, calibration, 25 Hz tone
{filter_tb.circuit(header, netlist, vdd, vref, ramp=True, tone_start=TONE_START)}
{filter_tb.clocked_logic(vdd, logic_vvp, clock)}

.control
save v(out_p) v(out_n) v(done) v(xdut.vcore) {codes}
tran 1u {STOP} 0 5u
let vout = v(out_p) - v(out_n)
write typ.raw vout v(done) v(xdut.vcore) {codes}
.endc
.end
"""


def run_watched(deck_path, log_path):
    """Run ngspice into its log, and print the watched logic's lines as they come."""
    # ngspice's progress notes can run into the logic's lines, so a line is
    # matched anywhere and printed from its tag on
    with open(log_path, "w") as log:
        with subprocess.Popen(["ngspice", "-b", deck_path.name], cwd=deck_path.parent,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                              text=True, errors="replace") as ngspice:
            for line in ngspice.stdout:
                log.write(line)
                if WATCH in line:
                    print(line[line.index(WATCH):].rstrip(), flush=True)
    text = log_path.read_text(errors="replace")
    if ngspice.returncode != 0 or re.search(r"^\s*Error", text, re.M):
        sys.exit(f"typ_tb: ngspice failed on {deck_path.name}, see {log_path}")


def main():
    folder, header, netlist, vdd, vref = filter_tb.environment()
    logic_vvp = ROOT / "build/rtl/cal_sar_watch.vvp"
    if not logic_vvp.exists():
        sys.exit(f"typ_tb: {logic_vvp} is missing; run make rtl")

    # calibrate and pass the tone in one transient
    # The logic runs inside cal_sar_watch, which prints each decision as it is made.
    clocked, clock = filter_tb.clocked_cells(folder, netlist, STOP)
    deck = folder / "typ.sp"
    deck.write_text(typ_deck(header, clocked, vdd, vref, filter_tb.model_path(logic_vvp, folder),
                             filter_tb.model_path(clock, folder)))
    print(f"typ_tb: transient to {STOP * 1e3:g} ms started, with reset, calibration "
          f"and a 25 Hz tone from {TONE_START * 1e3:g} ms", flush=True)
    run_watched(deck, folder / "typ.log")

    # read the code once it has landed, then the tone over its last period
    record = raw.read(folder / "typ.raw")[0]
    time = record["time"].real
    bits = [record[f"v(code{k})"].real for k in range(7)]
    try:
        code, t_done = figures.code_after_done(time, record["v(done)"].real, bits, vdd / 2,
                                               filter_tb.READ_DELAY - filter_tb.PERIOD)
        amplitudes, _ = figures.tone(time, record["vout"].real, filter_tb.TONE_HZ)
    except figures.MeasureError as error:
        sys.exit(f"typ_tb: {error}")
    if t_done > TONE_START:
        sys.exit(f"typ_tb: done rose at {t_done * 1e3:.3f} ms, after the tone began")
    print(f"code = {code}")
    print(f"cal_ms = {(t_done - filter_tb.RESET_RELEASE) * 1e3:.3f}")
    print(f"rail_v = {np.interp(20e-3, time, record['v(xdut.vcore)'].real):.5f}")
    print(f"gain25_db = {20 * math.log10(amplitudes[0] / filter_tb.TONE_PEAK):.4f}")
    filter_tb.report_cpu()


if __name__ == "__main__":
    main()
