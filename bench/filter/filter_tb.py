#!/usr/bin/env python3
"""filter testbench"""

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))

from measure import figures, raw  # noqa: E402

PERIOD = 1 / 32768
RAMP = 100e-6
RESET_RELEASE = 150e-6
CAL_LIMIT = 30e-3
TONE_HZ = 25.0
TONE_PEAK = 20e-3
READ_DELAY = 4 * PERIOD
PIN_CYCLES = 4
SETTLE_TIME = 3e-3
WARM_KELVIN = 10.0
DRIFT_KELVIN = 20.0
CM_OFFSETS = (-10e-3, 10e-3)
DC_INPUT = 20e-3


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VREF"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        sys.exit(f"filter_tb: missing {', '.join(missing)}")
    return (Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
            float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VREF"]))


def circuit(header, netlist, vdd, vref, ramp=False, tone_start=0.0, cm_offset=0.0, dc_input=0.0, vref_delay=0.0):
    # keep the IP instance first and unchanged in both decks, so a mismatch sample
    # draws the same devices in each
    codes = " ".join(f"code{k}" for k in range(7))
    if vref_delay:
        reference = f"pwl(0 0 {vref_delay:.6e} 0 {vref_delay + RAMP:.6e} {vref})"
    else:
        reference = f"pwl(0 0 {RAMP} {vref})" if ramp else vref
    return f"""\
.include {header}
.include {netlist}
.include {ROOT}/netlist/ladder.spice
.include {ROOT}/netlist/arum_gyre.spice

xdut vdd 0 vref clk rst_n in_p in_n out_p out_n vcm done {codes} arum_gyre

* supplies
vdd vdd 0 {f"pwl(0 0 {RAMP} {vdd})" if ramp else vdd}
vref vref_src 0 {reference}
rvref vref_src vref 100

* input around vcm through 100 kOhm a side
* The source senses vcm without loading it, as a preceding stage's common-mode loop
* would; its return current must not flow through vcm_ref. vcmoff moves its common
* mode off vcm, and vsig's DC term puts a DC differential input under the tone.
vsig sig 0 dc {dc_input:g} ac 1 sin({dc_input:g} {TONE_PEAK} {TONE_HZ} {tone_start})
ecm cm_ref 0 vcm 0 1
vcmoff cm_src cm_ref dc {cm_offset:g}
esp sp cm_src sig 0 0.5
esn sn cm_src sig 0 -0.5
rsp sp in_p 100k
rsn sn in_n 100k

* output load
clp out_p 0 2p
cln out_n 0 2p
"""


def clock_edges(path, stop):
    """Write the bench clock's edges for a d_source, rising at every whole period after the pin's."""
    lines = ["* bench clock", "0.0 0s"]
    for cycle in range(PIN_CYCLES, int(stop / PERIOD) + 2):
        lines.append(f"{cycle * PERIOD:.12e} 1s")
        lines.append(f"{(cycle + 0.5) * PERIOD:.12e} 0s")
    path.write_text("\n".join(lines) + "\n")


def clocked_logic(vdd, logic_vvp, clock, release=RESET_RELEASE):
    """The co-simulated logic's model, its clock and its reset, for a calibrating deck."""
    return f""".model cal_sar_logic d_cosim simulation="ivlng" sim_args=["{logic_vvp}"]

* Clock the pin through 1 kOhm with 5 ns edges for the first cycles, in which the
* logic leaves its unknown power-up state, then at the logic's input, rising at
* every multiple of the period as the pin's source did.
vclk clk_src 0 pulse(0 {vdd} 0 5n 5n {PERIOD / 2 - 5e-9:.6e} {PERIOD:.6e} {PIN_CYCLES})
rclk clk_src clk 1k
.model bench_clock d_source input_file="{clock}"
.model clock_merge d_or

* reset released
vrst rst_src 0 pwl(0 0 {release:.6e} 0 {release + 5e-9:.6e} {vdd})
rrst rst_src rst_n 1k"""


def model_path(path, folder):
    """A path for a model card in a deck run from folder, relative, so that it has no capitals.

    ngspice lowercases the paths in a model card, so a project under a folder with a
    capital letter lost the logic, and some runs then hung in the co-simulation.
    """
    relative = os.path.relpath(path, folder)
    if relative != relative.lower():
        sys.exit(f"filter_tb: {relative} has capitals, which ngspice would lowercase")
    return relative


def clocked_cells(folder, netlist, stop):
    """Write the digitally clocked copy of the cells and its clock's edges; return both paths."""
    # The clock pin's 1,050 edges would each cost about 20 time steps of the whole
    # circuit while moving no analog node, so after the first cycles the logic takes
    # its clock from a digital source. The pin's path is simulated in cal_sar_cosim and typ_pin.
    clocked = (folder / "cells_clocked.spice").resolve()
    clocked.write_text(digital_clock_netlist(netlist))
    clock = (folder / "clock.txt").resolve()
    clock_edges(clock, stop)
    return clocked, clock


def calibration_deck(header, netlist, vdd, vref, logic_vvp, reltol, clock, release=RESET_RELEASE, vref_delay=0.0,
                     stop=CAL_LIMIT + RESET_RELEASE + 2 * READ_DELAY, probes=()):
    codes = " ".join([f"v(code{k})" for k in range(7)] + list(probes))
    # The configuration's own reltol holds unless a check asks for another. With the
    # clock's edges gone the steps grow to the 5 us limit, and reltol 1e-3 with a
    # truncation factor of 7 then read the ramp at code 72 off by about 10 mV.
    tolerance = f".option reltol={reltol}\n" if reltol is not None else ""
    # start from a supply ramp, so the operating point is the trivial one at 0 V
    return f"""* filter calibration
{circuit(header, netlist, vdd, vref, ramp=True, vref_delay=vref_delay)}
{clocked_logic(vdd, logic_vvp, clock, release)}

* Stop about four clock cycles after done rises: the last decision lands on the
* same edge as done, so the code is read from the record once it has settled.
bdone done_copy 0 v=v(done)
rdone done_copy done_late 1meg
cdone done_late 0 {READ_DELAY / math.log(2) / 1e6:.4e}

{tolerance}
.control
save v(done) v(done_late) {codes} v(xdut.vcore) v(xdut.settle) v(xdut.cmp_clk)
+ v(vcm) v(xdut.vcm_rep) v(xdut.xreplica.in_p) v(xdut.xreplica.in_n)
stop when v(done_late) > {vdd / 2}
tran 1u {stop:.6e} 0 5u
write calibration.raw v(done) {codes} v(xdut.vcore) v(xdut.settle) v(xdut.cmp_clk)
+ v(vcm) v(xdut.vcm_rep) v(xdut.xreplica.in_p) v(xdut.xreplica.in_n)
.endc
.end
"""


def settle_deck(header, netlist, vdd, vref):
    # the held circuit from a supply ramp, for the measurement deck's start values
    return f"""* filter settling at the calibrated code
{circuit(header, netlist, vdd, vref, ramp=True)}
vclk clk_src 0 0
rclk clk_src clk 1k
vrst rst_src 0 pwl(0 0 {RAMP} {vdd})
rrst rst_src rst_n 1k

.control
tran 1u {SETTLE_TIME} 0 20u
write settle.raw
.endc
.end
"""


# The comparator's output latch holds the last decision after done. The held circuit
# never clocks the comparator, and in a noiseless supply ramp its two symmetric
# halves can stay together at mid-rail (ff_70C did, drawing 38 uA through the latch
# and the output inverter), so the measurement starts it in the state of out = 0.
LATCH_STATE = {"xdut.xcomparator.q": 0.0, "xdut.xcomparator.qb": 1.0}


def nodesets(path, vdd):
    """Start values for every node from the last point of a settling record, with the latch decided."""
    plot = raw.read(path)[0]
    lines = []
    decided = 0
    for name, kind, values in zip(plot.names, plot.types, plot.data):
        if kind != "voltage" or "#" in name:
            continue
        if name.lower().startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        level = values[-1].real
        if name.lower() in LATCH_STATE:
            level = LATCH_STATE[name.lower()] * vdd
            decided += 1
        lines.append(f".nodeset v({name})={level:.6g}")
    if not lines:
        sys.exit(f"filter_tb: no node voltages in {path}")
    if decided != len(LATCH_STATE):
        sys.exit(f"filter_tb: the comparator's latch nodes are not in {path}")
    return "\n".join(lines) + "\n"


def measurement_deck(header, netlist, vdd, vref, temperature=None, start=None, response_only=False):
    # a later .temp overrides the header's, for the drift run
    override = f".temp {temperature}" if temperature is not None else ""
    analyses = "" if temperature is not None or response_only else ANALYSES
    starting = f".include {start}" if start is not None else ""
    return f"""* filter measurement at the calibrated code
{circuit(header, netlist, vdd, vref)}
{override}
{starting}
* clock still and reset released
vclk clk_src 0 0
rclk clk_src clk 1k
vrst rst_src 0 {vdd}
rrst rst_src rst_n 1k

.control
save v(out_p) v(out_n) i(vdd) i(vref) v(xdut.vcore) v(done)
op
let offset = v(out_p) - v(out_n)
let rail = v(xdut.vcore)
echo "offset_v = $&offset"
echo "rail_v = $&rail"
ac dec 40 1 2k
let vout = v(out_p) - v(out_n)
write ac.raw vout
{analyses}
.endc
.end
"""


ANALYSES = f"""\
delete all
noise v(out_p, out_n) vsig dec 40 0.5 400
setplot noise1
write noise.raw inoise_spectrum
setplot ac1
save v(out_p) v(out_n) i(vdd) i(vref)
tran 20u {1.5 / TONE_HZ} 0 20u
let vout = v(out_p) - v(out_n)
let supply = -i(vdd) - i(vref)
write tran.raw vout supply"""


def input_deck(header, netlist, vdd, vref, start, cm_offset, dc_input):
    # the held circuit with its input off vcm or on DC, tone only
    return f"""* filter tone with the input common mode {cm_offset * 1e3:g} mV off vcm and {dc_input * 1e3:g} mV DC
{circuit(header, netlist, vdd, vref, cm_offset=cm_offset, dc_input=dc_input)}
.include {start}
vclk clk_src 0 0
rclk clk_src clk 1k
vrst rst_src 0 {vdd}
rrst rst_src rst_n 1k

.control
save v(out_p) v(out_n) i(vdd) i(vref)
tran 20u {1.5 / TONE_HZ} 0 20u
let vout = v(out_p) - v(out_n)
let supply = -i(vdd) - i(vref)
write tran.raw vout supply
.endc
.end
"""


def input_conditions(folder, header, held, vdd, vref, start):
    """Tone gain with the input common mode off vcm, and THD on a DC differential input."""
    cases = [(f"cm_{1e3 * offset:+g}mv", offset, 0.0) for offset in CM_OFFSETS] + [("dc_input", 0.0, DC_INPUT)]
    for name, offset, dc_input in cases:
        print(f"filter_tb: tone with the input {1e3 * offset:+g} mV off vcm on {1e3 * dc_input:g} mV DC", flush=True)
        (folder / name).mkdir(exist_ok=True)
        deck = folder / name / "tone.sp"
        deck.write_text(input_deck(header, held, vdd, vref, start, offset, dc_input))
        text = run(deck, folder / name / "tone.log")
        converged(text, f"{name} tone")
        tran = raw.read(folder / name / "tran.raw")[0]
        time = tran["time"].real
        amplitudes, _ = figures.tone(time, tran["vout"].real, TONE_HZ)
        gain = 20 * math.log10(amplitudes[0] / TONE_PEAK)
        if dc_input:
            print(f"dc_input_mv = {1e3 * dc_input:g}")
            print(f"gain25_dc_db = {gain:.4f}")
            print(f"thd_dc_db = {figures.thd_db(time, tran['vout'].real, TONE_HZ):.3f}")
        else:
            print(f"cm_offset_mv = {1e3 * offset:+g}")
            print(f"gain25_cm_db = {gain:.4f}")


def mismatch_sample(header):
    """Whether the run is a mismatch sample, from the title that signoff gives its header."""
    title = Path(header).read_text().splitlines()[0]
    return re.match(r"^\* \S+ sample \d+", title) is not None


def held_netlist(netlist, code):
    """Copy the cells with the logic replaced by its output buffers tied to the levels held after done."""
    levels = {"settle": 1, "settle_n": 0, "straight": 0, "straight_n": 1,
              "cross": 0, "cross_n": 1, "cmp_clk": 0, "done": 1}
    for k in range(7):
        levels[f"code{k}"] = (code >> k) & 1
        levels[f"code_n{k}"] = 1 - ((code >> k) & 1)
    out = []
    inside = False
    dropping = False
    tied = 0
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        lower = line.lower()
        if lower.startswith(".subckt cal_sar "):
            inside = True
        elif inside and lower.startswith(".ends"):
            inside = False
        elif inside:
            # drop the bridges, the co-simulation and their models, with continuation lines
            if line.startswith("+") and dropping:
                continue
            dropping = lower.startswith(("a", ".model"))
            if dropping:
                continue
            if len(words) == 6 and words[5] == "sg13g2_buf_1" and words[2].endswith("_a"):
                pin = words[2][:-2]
                if pin not in levels:
                    sys.exit(f"filter_tb: no held level for {pin}")
                words[2] = "vdd" if levels[pin] else "vss"
                line = " ".join(words)
                tied += 1
        out.append(line)
    if tied != len(levels):
        sys.exit(f"filter_tb: tied {tied} logic outputs, expected {len(levels)}")
    return "\n".join(out) + "\n"


def digital_clock_netlist(netlist):
    """Copy the cells with the logic clocked from a digital source instead of its clock pin."""
    out = []
    replaced = 0
    for line in Path(netlist).read_text().splitlines():
        if line.split()[:1] == ["ain"] and "[clk_b rst_n_b cmp_b] [clk_d rst_n_d cmp_d]" in line:
            out.append("ain [clk_b rst_n_b cmp_b] [clk_pin_d rst_n_d cmp_d] cal_sar_in")
            out.append("aclock [clk_bench_d] bench_clock")
            out.append("amerge [clk_pin_d clk_bench_d] clk_d clock_merge")
            replaced += 1
            continue
        out.append(line)
    if replaced != 1:
        sys.exit(f"filter_tb: found {replaced} clock bridges in the logic, expected 1")
    return "\n".join(out) + "\n"


def run(deck_path, log_path):
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=deck_path.parent,
                                stdout=log, stderr=subprocess.STDOUT)
    text = log_path.read_text(errors="replace")
    if result.returncode != 0 or re.search(r"^\s*Error", text, re.M):
        sys.exit(f"filter_tb: ngspice failed on {deck_path.name}, see {log_path}")
    return text


def converged(text, name):
    # ngspice falls back to a transient operating point silently, which leaves the
    # slow nodes wherever its short ramp ended
    if "Transient op started" in text:
        sys.exit(f"filter_tb: the {name} deck's operating point did not converge")


def value(text, name):
    # ngspice's own notes can run on after an echo on the same line
    found = re.findall(rf"^{name} = ([-+0-9.eE]+)", text, re.M)
    if not found:
        sys.exit(f"filter_tb: no {name} in the log")
    return float(found[-1])


def main():
    # --reltol R runs the calibration alone at another tolerance, to compare codes
    reltol = None
    calibration_only = False
    if len(sys.argv) == 3 and sys.argv[1] == "--reltol":
        reltol = float(sys.argv[2])
        calibration_only = True
    elif len(sys.argv) != 1:
        sys.exit("usage: filter_tb.py [--reltol R]")
    folder, header, netlist, vdd, vref = environment()
    search_vvp = ROOT / "build/rtl/cal_sar.vvp"
    if not search_vvp.exists():
        sys.exit(f"filter_tb: {search_vvp} is missing; run make rtl")

    # calibrate with the logic until the code has landed
    print(f"filter_tb: calibration transient, reltol {reltol if reltol is not None else 'of the configuration'}", flush=True)
    clocked, clock = clocked_cells(folder, netlist, CAL_LIMIT + RESET_RELEASE + 2 * READ_DELAY)
    deck = folder / "calibration.sp"
    deck.write_text(calibration_deck(header, clocked, vdd, vref, model_path(search_vvp, folder), reltol,
                                     model_path(clock, folder)))
    run(deck, folder / "calibration.log")
    code = report_calibration(folder, vdd)
    if calibration_only:
        report_cpu()
        return

    # hold the code and measure
    # The co-simulation only runs on an input event, so the held logic is its kit
    # buffers tied to the levels it leaves after done, in the same device order.
    print(f"filter_tb: measurement at code {code}", flush=True)
    held = (folder / "cells_held.spice").resolve()
    held.write_text(held_netlist(netlist, code))

    # The full-supply operating point does not converge alone at every corner, and
    # ngspice's transient fallback leaves the slow nodes unsettled, so the
    # measurement starts from the held circuit settled after a supply ramp.
    deck = folder / "settle.sp"
    deck.write_text(settle_deck(header, held, vdd, vref))
    run(deck, folder / "settle.log")
    start = (folder / "nodeset.spice").resolve()
    start.write_text(nodesets(folder / "settle.raw", vdd))

    # A mismatch sample feeds only the rows on the cutoff and the offset, so it
    # stops after the response; the corners run every analysis.
    sample = mismatch_sample(header)
    deck = folder / "measurement.sp"
    deck.write_text(measurement_deck(header, held, vdd, vref, start=start, response_only=sample))
    text = run(deck, folder / "measurement.log")
    converged(text, "measurement")
    corner_cutoff = report(folder, text, vdd, response_only=sample)
    if sample:
        print("filter_tb: mismatch sample, so no noise, tone, temperature or input-condition runs")
        report_cpu()
        return

    # move the part off the corner's temperature with the code held
    corner_temp = float(os.environ.get("SIGNOFF_TEMP", "nan"))
    if not math.isfinite(corner_temp):
        sys.exit("filter_tb: SIGNOFF_TEMP is missing")
    warm = corner_temp + WARM_KELVIN
    print(f"warm_temp_c = {warm:g}")
    print(f"cutoff_warm_hz = {held_cutoff(folder, 'warm', header, held, vdd, vref, warm, start, code):.3f}")
    try:
        drift_temps = figures.drift_temperatures(corner_temp, DRIFT_KELVIN)
    except figures.MeasureError as error:
        sys.exit(f"filter_tb: {error}")
    for temperature in drift_temps:
        cutoff = held_cutoff(folder, f"drift_{temperature:g}C", header, held, vdd, vref, temperature, start, code)
        print(f"drift_temp_c = {temperature:g}")
        print(f"cutoff_drift_hz = {cutoff:.3f}")
        print(f"drift_pct_per_k = {100 * (cutoff / corner_cutoff - 1) / (temperature - corner_temp):.4f}")

    input_conditions(folder, header, held, vdd, vref, start)
    report_cpu()


def held_cutoff(folder, name, header, held, vdd, vref, temperature, start, code):
    """The held circuit's cutoff at another temperature, from its own run folder."""
    print(f"filter_tb: response at {temperature:g} C with code {code}", flush=True)
    (folder / name).mkdir(exist_ok=True)
    deck = folder / name / "measurement.sp"
    deck.write_text(measurement_deck(header, held, vdd, vref, temperature, start))
    text = run(deck, folder / name / "measurement.log")
    converged(text, f"{name} measurement")
    ac = raw.read(folder / name / "ac.raw")[0]
    return figures.cutoff_hz(ac["frequency"].real, ac["vout"])


def report_calibration(folder, vdd, release=RESET_RELEASE):
    """Print the code read after it has landed, the calibration time and the trials' common mode."""
    record = raw.read(folder / "calibration.raw")[0]
    time = record["time"].real
    bits = [record[f"v(code{k})"].real for k in range(7)]
    try:
        code, t_done = figures.code_after_done(time, record["v(done)"].real, bits, vdd / 2, READ_DELAY - PERIOD)
    except figures.MeasureError as error:
        sys.exit(f"filter_tb: {error} within {CAL_LIMIT * 1e3:g} ms of reset release")
    gate_cm = (record["v(xdut.xreplica.in_p)"].real + record["v(xdut.xreplica.in_n)"].real) / 2
    settle = record["v(xdut.settle)"].real
    try:
        errors = figures.trial_common_mode_errors(time, settle, record["v(xdut.cmp_clk)"].real,
                                                  gate_cm, record["v(vcm)"].real, vdd / 2)
        # how far the floating gates move in the first 40 us of each ramp
        drifts = figures.trial_common_mode_drifts(time, settle, gate_cm, vdd / 2)
        compares = figures.compare_common_mode_errors(time, settle, record["v(xdut.cmp_clk)"].real,
                                                      gate_cm, record["v(vcm)"].real, vdd / 2)
    except figures.MeasureError as error:
        sys.exit(f"filter_tb: {error}")
    if len(errors) != 7 or len(compares) != 7:
        sys.exit(f"filter_tb: {len(errors)} trials in the record, expected 7")
    print(f"code = {code}")
    # the rail of the last trial, just before done; the rail after done is the
    # measurement deck's rail_v, since done itself kicks the rail for about 100 us
    print(f"last_trial_rail_v = {np.interp(t_done - 1e-6, time, record['v(xdut.vcore)'].real):.5f}")
    print(f"cal_ms = {(t_done - release) * 1e3:.3f}")
    print("trial_cm_errors_mv = " + " ".join(f"{1e3 * error:.3f}" for error in errors))
    print(f"trial_cm_error_mv = {1e3 * max(abs(error) for error in errors):.3f}")
    print("trial_cm_drifts_mv = " + " ".join(f"{1e3 * drift:.3f}" for drift in drifts))
    print(f"trial_cm_drift_mv = {1e3 * max(abs(drift) for drift in drifts):.3f}")
    # the last two trials decide bits 1 and 0
    print("compare_cm_errors_mv = " + " ".join(f"{1e3 * error:.3f}" for error in compares))
    print(f"compare_cm_error_mv = {1e3 * max(abs(error) for error in compares[-2:]):.3f}")
    return code


def report(folder, text, vdd, response_only=False):
    """Print the figures of the measurement deck."""
    print(f"rail_v = {value(text, 'rail_v'):.5f}")
    print(f"offset_mv = {value(text, 'offset_v') * 1e3:.4f}")

    ac = raw.read(folder / "ac.raw")[0]
    frequency = ac["frequency"].real
    response = ac["vout"]
    print(f"gain10_db = {figures.gain_at(frequency, response, 10.0):.4f}")
    cutoff = figures.cutoff_hz(frequency, response)
    print(f"cutoff_hz = {cutoff:.3f}")
    print(f"atten500_db = {figures.attenuation_db(frequency, response):.3f}")
    if response_only:
        return cutoff

    noise = raw.read(folder / "noise.raw")[0]
    density = noise["inoise_spectrum"].real
    print(f"noise_uvrms = {figures.noise_vrms(noise['frequency'].real, density) * 1e6:.3f}")

    tran = raw.read(folder / "tran.raw")[0]
    time = tran["time"].real
    amplitudes, _ = figures.tone(time, tran["vout"].real, TONE_HZ)
    print(f"gain25_db = {20 * math.log10(amplitudes[0] / TONE_PEAK):.4f}")
    print(f"thd_db = {figures.thd_db(time, tran['vout'].real, TONE_HZ):.3f}")
    supply = tran["supply"].real
    last = time >= time[-1] - 1 / TONE_HZ
    current = float(np.trapezoid(supply[last], time[last]) / (time[last][-1] - time[last][0]))
    print(f"power_uw = {vdd * current * 1e6:.4f}")
    return cutoff


def report_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    main()
