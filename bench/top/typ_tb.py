#!/usr/bin/env python3
"""typical transient testbench"""

import importlib.util
import math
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


def main():
    folder, header, netlist, vdd, vref = filter_tb.environment()
    logic_vvp = ROOT / "build/rtl/cal_sar.vvp"
    if not logic_vvp.exists():
        sys.exit(f"typ_tb: {logic_vvp} is missing; run make rtl")

    # calibrate and pass the tone in one transient
    print("typ_tb: reset, calibration and a 25 Hz tone in one transient", flush=True)
    clocked, clock = filter_tb.clocked_cells(folder, netlist, STOP)
    deck = folder / "typ.sp"
    deck.write_text(typ_deck(header, clocked, vdd, vref, filter_tb.model_path(logic_vvp, folder),
                             filter_tb.model_path(clock, folder)))
    filter_tb.run(deck, folder / "typ.log")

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
