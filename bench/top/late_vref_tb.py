#!/usr/bin/env python3
"""late reference testbench"""

import importlib.util
import sys
from pathlib import Path

import numpy as np

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))

from measure import figures, raw  # noqa: E402

SPEC = importlib.util.spec_from_file_location("filter_tb", ROOT / "bench/filter/filter_tb.py")
filter_tb = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(filter_tb)

RELEASE = 100e-6
VREF_DELAY = 5.1e-3
STOP = VREF_DELAY + filter_tb.RAMP + filter_tb.CAL_LIMIT + 2 * filter_tb.READ_DELAY


def main():
    folder, header, netlist, vdd, vref = filter_tb.environment()
    logic_vvp = ROOT / "build/rtl/cal_sar.vvp"
    if not logic_vvp.exists():
        sys.exit(f"late_vref_tb: {logic_vvp} is missing; run make rtl")

    # calibrate with vdd up, rst_n released at 0.1 ms and vref 5 ms later
    print(f"late_vref_tb: calibration, rst_n released at {RELEASE * 1e3:g} ms, vref from {VREF_DELAY * 1e3:g} ms",
          flush=True)
    clocked, clock = filter_tb.clocked_cells(folder, netlist, STOP)
    deck = folder / "calibration.sp"
    deck.write_text(filter_tb.calibration_deck(header, clocked, vdd, vref, filter_tb.model_path(logic_vvp, folder),
                                               None, filter_tb.model_path(clock, folder), release=RELEASE,
                                               vref_delay=VREF_DELAY, stop=STOP,
                                               probes=("v(vref)", "v(xdut.vref_ok)", "v(xdut.rst_int)")))
    filter_tb.run(deck, folder / "calibration.log")
    code = filter_tb.report_calibration(folder, vdd, release=VREF_DELAY)

    # report when the logic's reset let go against vref's arrival
    record = raw.read(folder / "calibration.raw")[0]
    time = record["time"].real
    released = time[np.nonzero(record["v(xdut.rst_int)"].real > vdd / 2)[0]]
    if released.size == 0:
        sys.exit("late_vref_tb: the logic's reset never let go")
    print(f"reset_release_ms = {released[0] * 1e3:.4f}")
    print(f"vref_at_release_v = {np.interp(released[0], time, record['v(vref)'].real):.4f}")

    # report vref at the first compare, which decides bit 6
    compares = time[np.nonzero(record["v(xdut.cmp_clk)"].real > vdd / 2)[0]]
    if compares.size == 0:
        sys.exit("late_vref_tb: the comparator never fired")
    print(f"first_compare_ms = {compares[0] * 1e3:.4f}")
    print(f"vref_first_compare_v = {np.interp(compares[0], time, record['v(vref)'].real):.4f}")

    # hold the code and read the cutoff
    print(f"late_vref_tb: response at code {code}", flush=True)
    held = (folder / "cells_held.spice").resolve()
    held.write_text(filter_tb.held_netlist(netlist, code))
    deck = folder / "settle.sp"
    deck.write_text(filter_tb.settle_deck(header, held, vdd, vref))
    filter_tb.run(deck, folder / "settle.log")
    start = (folder / "nodeset.spice").resolve()
    start.write_text(filter_tb.nodesets(folder / "settle.raw", vdd))
    deck = folder / "measurement.sp"
    deck.write_text(filter_tb.measurement_deck(header, held, vdd, vref, start=start, response_only=True))
    text = filter_tb.run(deck, folder / "measurement.log")
    filter_tb.converged(text, "measurement")
    ac = raw.read(folder / "ac.raw")[0]
    try:
        cutoff = figures.cutoff_hz(ac["frequency"].real, ac["vout"])
    except figures.MeasureError as error:
        sys.exit(f"late_vref_tb: {error}")
    print(f"cutoff_hz = {cutoff:.3f}")
    filter_tb.report_cpu()


if __name__ == "__main__":
    main()
