#!/usr/bin/env python3
"""model testbench"""

import math
import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))

from measure import figures, raw  # noqa: E402
from model import fit, ngspice  # noqa: E402
from model.ladder import DRAWN_F, LOAD_F, OUTPUT, SOURCE_OHMS, WIRE_F, Block, Ladder, ModelError, Parameters  # noqa: E402

TARGET_HZ = 250.0
SEARCH_RAILS = np.round(np.arange(0.36, 0.801, 0.04), 3)
SEARCH_TOLERANCE_DB = 1e-3
SEARCH_RUNS = 12
ADMITTANCE_HZ = 100.0
COMMON_STEP = 3e-3
CUBIC_SPAN = 30e-3
COMMON_SPAN = 30e-3
SWEEP_PEAK = 60e-3
NOISE_OHMS = 1e6
CAP_SIDES_UM = (50.0, 200.0)
TONE_HZ = 25.0
TONE_PEAKS = (20e-3, 60e-3)
THD_PEAK = 20e-3
THD_LIMIT_DB = -40.0

OTA_PORTS = (("i", "ip", "in"), ("o", "xp", "xn"))
FDDTA_PORTS = (("a", "pp", "pn"), ("b", "np", "nn"), ("o", "op", "on"))


class BenchError(RuntimeError):
    pass


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"missing {', '.join(missing)}")
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    ladder = ROOT / "netlist/ladder.spice"
    for path in (header, netlist, ladder):
        if not path.is_file():
            raise BenchError(f"no file {path}")
    return folder, header, netlist, ladder, float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])


def ladder_circuit(header, netlist, ladder, rail, peak=0.0):
    return f"""\
.include {header}
.include {netlist}
.include {ladder}

xdut ip in op on vcore 0 ladder
xvcm vcm vcore 0 vcm_ref
vcore vcore 0 {rail:.6f}

* input 100 kOhm a side around vcm, load 2 pF a side
* The source senses vcm without loading it, as in the filter bench: the input gates'
* tunnelling current through vcm_ref would move vcm by about 1 mV at ff_70C.
vsig sig 0 dc 0 ac 1 sin(0 {peak:g} {TONE_HZ:g} 0)
ecm cm_src 0 vcm 0 1
esp sp cm_src sig 0 0.5
esn sn cm_src sig 0 -0.5
rsp sp ip {SOURCE_OHMS:g}
rsn sn in {SOURCE_OHMS:g}
clp op 0 {LOAD_F:g}
cln on 0 {LOAD_F:g}
"""


def search_deck(header, netlist, ladder, rails):
    # three points, since ngspice runs 'ac lin 2' at the first frequency alone
    return f"""* ladder drop from 10 to 250 Hz against the rail
{ladder_circuit(header, netlist, ladder, rails[0])}
.control
save v(op) v(on)
foreach rail {" ".join(f"{r:.6f}" for r in rails)}
  alter vcore dc = $rail
  ac lin 3 10 {TARGET_HZ:g}
  let h = db(v(op) - v(on))
  let drop = h[0] - h[2]
  echo "step rail = $rail drop = $&drop"
  destroy all
end
.endc
.end
"""


def ladder_deck(header, netlist, ladder, rail):
    nodes = ["v1", "v2", "v3", "v4"]
    common = "\n".join(f"let cm{k} = (v(xdut.{n}p) + v(xdut.{n}n)) / 2 - v(vcm)\necho \"ladder_cm{k}_v = $&cm{k}\""
                       for k, n in enumerate(nodes, start=1))
    return f"""* ladder operating point, response and noise at the rail
{ladder_circuit(header, netlist, ladder, rail)}
.control
op
{common}
let cm5 = (v(op) + v(on)) / 2 - v(vcm)
echo "ladder_cm5_v = $&cm5"
save v(op) v(on)
ac dec 200 1 1k
let vout = v(op) - v(on)
write ladder_ac.raw vout
delete all
noise v(op, on) vsig dec 40 0.5 400
setplot previous
write ladder_noise.raw inoise_spectrum
.endc
.end
"""


def tone_deck(header, netlist, ladder, rail, peak):
    # the filter settles in a few ms, so the last of 1.5 periods is steady
    return f"""* ladder tone at {peak * 1e3:g} mV peak
{ladder_circuit(header, netlist, ladder, rail, peak)}
.control
save v(op) v(on)
tran 20u {1.5 / TONE_HZ:g} 0 20u
let vout = v(op) - v(on)
write tone{peak * 1e3:.0f}.raw vout
.endc
.end
"""


def common_cases(ports):
    """Common-mode offsets of the ports: at vcm, then each port moved up and down by the step."""
    cases = [[0.0] * ports]
    for p in range(ports):
        for sign in (+1, -1):
            case = [0.0] * ports
            case[p] = sign * COMMON_STEP
            cases.append(case)
    return cases


def block_fixture(ports):
    """Sources around a buffered vcm: a common-mode offset, a differential drive and ammeters for each port."""
    lines = ["ebuffer ref 0 vcm 0 1"]
    for name, node_p, node_n in ports:
        lines += [f"vs{name} cm{name} ref 0",
                  f"vd{name} d{name} 0 dc 0 ac 0",
                  f"e{name}p {name}px cm{name} d{name} 0 0.5",
                  f"e{name}n {name}nx cm{name} d{name} 0 -0.5",
                  f"v{name}p {name}px {node_p} 0",
                  f"v{name}n {name}nx {node_n} 0"]
    return "\n".join(lines)


def block_control(ports, path):
    """At each common-mode case, the port currents at dc, then one ac run for each driven port."""
    names = [name for name, _, _ in ports]
    lines = ["set appendwrite"]
    for case in common_cases(len(ports)):
        lines += [f"alter vs{name} dc = {offset:g}" for name, offset in zip(names, case)]
        lines += ["op"]
        lines += [f"let cm_{name} = i(v{name}p) + i(v{name}n)" for name in names]
        lines += [f"write {path} " + " ".join(f"cm_{name}" for name in names)]
        for driven in names:
            lines += [f"alter vd{driven} ac = 1", f"ac lin 1 {ADMITTANCE_HZ:g} {ADMITTANCE_HZ:g}"]
            lines += [f"let y_{name} = i(v{name}p) - i(v{name}n)" for name in names]
            lines += [f"write {path} " + " ".join(f"y_{name}" for name in names), f"alter vd{driven} ac = 0"]
    lines += [f"alter vs{name} dc = 0" for name in names]
    return "\n".join(lines)


def ota_deck(header, netlist, rail):
    return f"""* ota admittance, transfer and noise at the rail
.include {header}
.include {netlist}

xvcm vcm vcore 0 vcm_ref
vcore vcore 0 {rail:.6f}

* admittance and transfer
x1 ip in xp xn vcore 0 ota
{block_fixture(OTA_PORTS)}

* output current noise into noiseless resistors
x2 ip2 in2 xp2 xn2 vcore 0 ota
vsig sig 0 dc 0 ac 1
e2p ip2 ref sig 0 0.5
e2n in2 ref sig 0 -0.5
r2p xp2 ref {NOISE_OHMS:g} noisy=0
r2n xn2 ref {NOISE_OHMS:g} noisy=0

* input current noise into noiseless resistors
x3 ip3 in3 xp3 xn3 vcore 0 ota
e3p a3p ref sig 0 0.5
e3n a3n ref sig 0 -0.5
r3p a3p ip3 {NOISE_OHMS:g} noisy=0
r3n a3n in3 {NOISE_OHMS:g} noisy=0
v3p xp3 ref 0
v3n xn3 ref 0

.control
{block_control(OTA_PORTS, "ota_cases.raw")}
unset appendwrite
dc vdi {-SWEEP_PEAK:g} {SWEEP_PEAK:g} 2.5m vdo {-COMMON_SPAN:g} {COMMON_SPAN:g} 5m
let delivered = i(von) - i(vop)
let common = i(vop) + i(von)
write ota_dc.raw v(di) v(do) delivered common
noise v(xp2, xn2) vsig dec 10 0.5 1k
setplot previous
write ota_noise_out.raw onoise_spectrum
noise v(ip3, in3) vsig dec 10 0.5 1k
setplot previous
write ota_noise_in.raw onoise_spectrum
.endc
.end
"""


def fddta_deck(header, netlist, rail):
    return f"""* fddta admittance at the rail
.include {header}
.include {netlist}

xvcm vcm vcore 0 vcm_ref
vcore vcore 0 {rail:.6f}

xf pp pn np nn op on vcore 0 fddta
{block_fixture(FDDTA_PORTS)}

.control
{block_control(FDDTA_PORTS, "fddta_cases.raw")}
.endc
.end
"""


def capacitor_deck(header):
    small, large = CAP_SIDES_UM
    return f"""* cmim and wire capacitance at the corner
.include {header}

vc top 0 dc 0 ac 1
vsmall top small 0
xsmall small 0 cap_cmim w={small:g}u l={small:g}u
vlarge top large 0
xlarge large 0 cap_cmim w={large:g}u l={large:g}u
vwire top wire 0
xwire wire 0 cparasitic c=1p

.control
ac lin 1 {ADMITTANCE_HZ:g} {ADMITTANCE_HZ:g}
write capacitors.raw i(vsmall) i(vlarge) i(vwire)
.endc
.end
"""


def simulate(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    return ngspice.run(deck)


def plot(path):
    return raw.read(path)[0]


def single(record, name):
    column = record[name]
    if len(column) != 1:
        raise BenchError(f"{name} has {len(column)} points, one expected")
    return complex(column[0])


def find_rail(folder, header, netlist, ladder):
    """Rail at which the ladder's gain falls 3 dB from 10 to 250 Hz."""
    text = simulate(folder, "search", search_deck(header, netlist, ladder, SEARCH_RAILS))
    rows = ngspice.steps(text, "rail", "drop")
    if len(rows) != len(SEARCH_RAILS):
        raise BenchError(f"rail search printed {len(rows)} steps, {len(SEARCH_RAILS)} expected")
    bracket = None
    for (low, low_drop), (high, high_drop) in zip(rows, rows[1:]):
        if low_drop >= 3 > high_drop:
            bracket = [(low, low_drop - 3), (high, high_drop - 3)]
            break
    if bracket is None:
        raise BenchError(f"no rail from {SEARCH_RAILS[0]:g} to {SEARCH_RAILS[-1]:g} V gives {TARGET_HZ:g} Hz")
    print(f"model_tb: rail between {bracket[0][0]:g} and {bracket[1][0]:g} V", flush=True)

    # regula falsi, halving the kept end's error when one end stays (Illinois)
    (low, f_low), (high, f_high) = bracket
    kept = 0
    for run in range(SEARCH_RUNS):
        rail = high - f_high * (high - low) / (f_high - f_low)
        text = simulate(folder, "search", search_deck(header, netlist, ladder, [rail]))
        (_, drop), = ngspice.steps(text, "rail", "drop")
        error = drop - 3
        print(f"model_tb: search {run + 1}: rail {rail:.6f} V, drop {drop:.5f} dB", flush=True)
        if abs(error) < SEARCH_TOLERANCE_DB:
            return rail
        if error > 0:
            low, f_low = rail, error
            if kept == -1:
                f_high /= 2
            kept = -1
        else:
            high, f_high = rail, error
            if kept == 1:
                f_low /= 2
            kept = 1
    raise BenchError(f"rail search did not converge in {SEARCH_RUNS} runs")


def simulate_blocks(folder, header, netlist, rail):
    for name in ("ota_cases.raw", "fddta_cases.raw"):
        (folder / name).unlink(missing_ok=True)
    print("model_tb: ota bench", flush=True)
    simulate(folder, "ota", ota_deck(header, netlist, rail))
    print("model_tb: fddta bench", flush=True)
    simulate(folder, "fddta", fddta_deck(header, netlist, rail))
    print("model_tb: capacitor bench", flush=True)
    simulate(folder, "capacitors", capacitor_deck(header))


def read_block(path, ports):
    """A Block from the plots of one block bench: per case, the dc port currents, then one ac plot a drive."""
    names = [name for name, _, _ in ports]
    plots = raw.read(path)
    cases = common_cases(len(names))
    group = 1 + len(names)
    if len(plots) != len(cases) * group:
        raise BenchError(f"{path.name} holds {len(plots)} plots, {len(cases) * group} expected")
    admittances = []
    currents = []
    for c in range(len(cases)):
        plots_of_case = plots[c * group:(c + 1) * group]
        currents.append([single(plots_of_case[0], f"cm_{name}").real for name in names])
        columns = [[single(record, f"y_{name}") for name in names] for record in plots_of_case[1:]]
        admittances.append(fit.admittance(columns, ADMITTANCE_HZ))
    return Block(admittances[0], COMMON_STEP, tuple(admittances[1::2]), tuple(admittances[2::2]),
                 currents[0], tuple(currents[1::2]), tuple(currents[2::2]))


def current_density(path, admittance_at, resistance):
    """Differential noise current from the voltage across noiseless loads and the port itself."""
    record = plot(path)
    frequency = record["frequency"].real
    voltage = record["onoise_spectrum"].real
    load = np.abs(1 / resistance + admittance_at(frequency))
    return frequency, voltage * load


def port_admittance(admittance, port):
    def at(frequency):
        return admittance.conductance[port, port] + 2j * math.pi * frequency * admittance.capacitance[port, port]
    return at


def read_blocks(folder, temperature):
    """The model's parameters from the block benches' results in a run folder."""
    ota = read_block(folder / "ota_cases.raw", OTA_PORTS)
    sweep = plot(folder / "ota_dc.raw")
    vi, vo = sweep["v(di)"].real, sweep["v(do)"].real
    still = np.abs(vo) < 1e-9
    gm_line, g3_line = fit.cubic(vi[still], sweep["delivered"].real[still], CUBIC_SPAN)
    gm_dc, cubic = fit.transfer_surface(vi, vo, sweep["delivered"].real, CUBIC_SPAN)
    common_square = fit.common_square(vi, vo, sweep["common"].real, COMMON_SPAN)
    output_noise = fit.flicker_noise(*current_density(folder / "ota_noise_out.raw",
                                                      port_admittance(ota.admittance, 1), NOISE_OHMS))
    input_noise = fit.flicker_noise(*current_density(folder / "ota_noise_in.raw",
                                                     port_admittance(ota.admittance, 0), NOISE_OHMS))
    fddta = read_block(folder / "fddta_cases.raw", FDDTA_PORTS)

    record = plot(folder / "capacitors.raw")
    small, large, wire = (single(record, name).imag / (2 * math.pi * ADMITTANCE_HZ)
                          for name in ("i(vsmall)", "i(vlarge)", "i(vwire)"))
    area, perimeter = fit.cmim_coefficients(CAP_SIDES_UM, (small, large))
    wire_factor = wire / 1e-12

    parameters = Parameters(
        ota=ota, fddta=fddta,
        drawn=tuple(fit.drawn_at_corner(c, area, perimeter) for c in DRAWN_F),
        wire=WIRE_F * wire_factor, load=LOAD_F, source_ohms=SOURCE_OHMS,
        cubic=cubic, common_square=common_square, output_noise=output_noise, input_noise=input_noise, temperature_c=temperature)
    parameters.notes = {"gm_dc": gm_dc, "gm_line": gm_line, "g3_line": g3_line, "area": area, "perimeter": perimeter}
    return parameters


def simulate_ladder(folder, header, netlist, ladder, rail):
    print("model_tb: ladder operating point, response and noise", flush=True)
    text = simulate(folder, "ladder", ladder_deck(header, netlist, ladder, rail))
    (folder / "ladder_op.txt").write_text(
        "".join(f"ladder_cm{k}_v = {ngspice.value(text, f'ladder_cm{k}_v'):.6e}\n" for k in range(1, 6)))
    for peak in TONE_PEAKS:
        print(f"model_tb: ladder tone at {peak * 1e3:g} mV", flush=True)
        simulate(folder, f"tone{peak * 1e3:.0f}", tone_deck(header, netlist, ladder, rail, peak))


def read_ladder(folder):
    """The transistor ladder's response, noise, node common modes and tones."""
    ac = plot(folder / "ladder_ac.raw")
    noise = plot(folder / "ladder_noise.raw")
    path = folder / "ladder_op.txt"
    if not path.is_file():
        raise BenchError(f"no file {path}")
    text = path.read_text()
    common = [ngspice.value(text, f"ladder_cm{k}_v") for k in range(1, 6)]
    tones = []
    for peak in TONE_PEAKS:
        record = plot(folder / f"tone{peak * 1e3:.0f}.raw")
        tones.append((peak, figures.thd_db(record["time"].real, record["vout"].real, TONE_HZ)))
    return {"frequency": ac["frequency"].real, "response": ac["vout"], "noise_frequency": noise["frequency"].real,
            "noise_density": noise["inoise_spectrum"].real, "common": common, "tones": tones}


def amplitude_between(tones, limit_db):
    """Peak at limit_db on the straight line through two (peak, THD dB) points on a log scale of peak."""
    (a, thd_a), (b, thd_b) = tones
    if thd_b == thd_a:
        raise BenchError("the two tones give the same THD")
    return a * (b / a) ** ((limit_db - thd_a) / (thd_b - thd_a))


def report(rail, parameters, transistors, model):
    frequency, response = transistors["frequency"], transistors["response"]
    cutoff = figures.cutoff_hz(frequency, response)
    print(f"rail_v = {rail:.5f}")
    print(f"cutoff_hz = {cutoff:.3f}")
    print(f"gain10_db = {figures.gain_at(frequency, response, 10.0):.4f}")
    print(f"atten500_db = {figures.attenuation_db(frequency, response):.3f}")
    noise_transistors = figures.noise_vrms(transistors["noise_frequency"], transistors["noise_density"])
    print(f"noise_uvrms = {noise_transistors * 1e6:.3f}")
    for peak, thd in transistors["tones"]:
        print(f"thd_{peak * 1e3:.0f}mv_db = {thd:.3f}")
    print(f"amp_1pct_mv = {amplitude_between(transistors['tones'], THD_LIMIT_DB) * 1e3:.3f}")
    for k, common in enumerate(transistors["common"], start=1):
        print(f"cm{k}_mv = {common * 1e3:.4f}")

    # block parameters at vcm
    ota, fddta, notes = parameters.ota.admittance, parameters.fddta.admittance, parameters.notes
    print(f"gm_ns = {-ota.conductance[1, 0] * 1e9:.3f}")
    print(f"go_ns = {ota.conductance[1, 1] * 1e9:.4f}")
    print(f"gin_ns = {ota.conductance[0, 0] * 1e9:.4f}")
    print(f"gm_dc_ns = {notes['gm_dc'] * 1e9:.3f}")
    print(f"g3_ua_v3 = {parameters.cubic[0] * notes['gm_dc'] * 1e6:.4f}")
    print(f"g3_line_ua_v3 = {notes['g3_line'] * 1e6:.4f}")
    for name, ratio in zip(("g21", "g12", "g03"), parameters.cubic[1:]):
        print(f"{name}_ua_v3 = {ratio * notes['gm_dc'] * 1e6:.4f}")
    print(f"cm_square_in_ua_v2 = {parameters.common_square[0] * 1e6:.4f}")
    print(f"cm_square_out_ua_v2 = {parameters.common_square[1] * 1e6:.4f}")
    print(f"fddta_gm_ns = {-fddta.conductance[2, 0] * 1e9:.3f}")
    print(f"fddta_go_ns = {fddta.conductance[2, 2] * 1e9:.4f}")
    print(f"ota_cin_pf = {ota.capacitance[0, 0] * 1e12:.4f}")
    print(f"ota_cout_pf = {ota.capacitance[1, 1] * 1e12:.4f}")
    print(f"fddta_cin_pf = {fddta.capacitance[0, 0] * 1e12:.4f}")
    print(f"fddta_cout_pf = {fddta.capacitance[2, 2] * 1e12:.4f}")
    slope = (parameters.ota.plus[0].conductance[1, 0] - parameters.ota.minus[0].conductance[1, 0]) / (2 * COMMON_STEP)
    print(f"gm_per_input_cm_pct_mv = {-slope / -ota.conductance[1, 0] * 0.1:.4f}")
    print(f"cmim_area_ff_um2 = {notes['area'] * 1e15:.5f}")
    print(f"cmim_perimeter_af_um = {notes['perimeter'] * 1e18:.3f}")
    print(f"wire_ff = {parameters.wire * 1e15:.3f}")
    print(f"noise_white_fa = {math.sqrt(parameters.output_noise.white) * 1e15:.3f}")
    print(f"noise_corner_hz = {parameters.output_noise.corner_hz():.2f}")
    print(f"noise_input_fa = {math.sqrt(parameters.input_noise.white) * 1e15:.4f}")

    # the model's own operating point and nodes
    for k, common in enumerate(model.common_mode[1:OUTPUT + 1], start=1):
        print(f"model_cm{k}_mv = {common * 1e3:.4f}")
    print("model_forward_gm_ns = " + " ".join(f"{g * 1e9:.3f}" for g in model.forward))
    for k, (total, device) in enumerate(zip(model.node_capacitance(), model.device_capacitance), start=1):
        print(f"node{k}_pf = {total * 1e12:.4f}")
        print(f"node{k}_device_pf = {device * 1e12:.4f}")

    # model figures
    model_response = model.response(frequency)
    model_cutoff = figures.cutoff_hz(frequency, model_response)
    print(f"model_cutoff_hz = {model_cutoff:.3f}")
    print(f"cutoff_error_pct = {100 * abs(model_cutoff - cutoff) / cutoff:.4f}")
    print(f"model_gain10_db = {figures.gain_at(frequency, model_response, 10.0):.4f}")
    print(f"model_atten500_db = {figures.attenuation_db(frequency, model_response):.3f}")
    grid = np.logspace(np.log10(0.5), np.log10(400), 800)
    noise = figures.noise_vrms(grid, model.input_noise_density(grid))
    print(f"model_noise_uvrms = {noise * 1e6:.3f}")
    print(f"model_thd_db = {model.thd_db(THD_PEAK, TONE_HZ):.3f}")
    amplitude, tried = model.amplitude_at_thd(THD_LIMIT_DB, TONE_HZ)
    for peak, thd in tried:
        print(f"model_thd_{peak * 1e3:.0f}mv_db = {thd:.3f}")
    print(f"model_amp_1pct_mv = {amplitude * 1e3:.3f}")
    print(f"dr_db = {20 * math.log10(amplitude / math.sqrt(2) / noise):.3f}")


def report_cpu():
    total = 0.0
    for who in (resource.RUSAGE_CHILDREN, resource.RUSAGE_SELF):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    print(f"cpu_s = {total:.1f}")


def main():
    folder, header, netlist, ladder, vdd, temperature = environment()

    # trim the transistor ladder to the target cutoff
    print("model_tb: rail search on the ladder", flush=True)
    rail = find_rail(folder, header, netlist, ladder)
    if rail > vdd:
        raise BenchError(f"the ladder needs {rail:.3f} V, above vdd")

    # block benches, then the ladder itself, at that rail
    simulate_blocks(folder, header, netlist, rail)
    simulate_ladder(folder, header, netlist, ladder, rail)

    print("model_tb: model", flush=True)
    parameters = read_blocks(folder, temperature)
    transistors = read_ladder(folder)
    report(rail, parameters, transistors, Ladder(parameters))
    report_cpu()


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ModelError, ngspice.SpiceError, raw.RawError, figures.MeasureError) as error:
        print(f"model_tb: {error}", flush=True)
        sys.exit(1)
