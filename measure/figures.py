"""Filter and loop figures from simulated responses"""

import numpy as np


class MeasureError(ValueError):
    pass


def _ascending(frequency, *columns):
    frequency = np.asarray(frequency, dtype=float)
    if frequency.ndim != 1 or len(frequency) < 2:
        raise MeasureError("need at least two frequency points")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequencies must rise")
    out = [np.asarray(c) for c in columns]
    for column in out:
        if column.shape != frequency.shape:
            raise MeasureError("frequency and response differ in length")
    return (frequency, *out)


def gain_db(response):
    """Gain in dB of a complex response or a magnitude."""
    magnitude = np.abs(np.asarray(response))
    if np.any(magnitude <= 0):
        raise MeasureError("zero magnitude in response")
    return 20 * np.log10(magnitude)


def gain_at(frequency, response, at):
    frequency, response = _ascending(frequency, response)
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"{at} Hz lies outside the sweep")
    return float(np.interp(np.log10(at), np.log10(frequency), gain_db(response)))


def cutoff_hz(frequency, response, reference_hz=10.0, drop_db=3.0):
    """First frequency above the reference where the gain falls drop_db below it."""
    frequency, response = _ascending(frequency, response)
    level = gain_at(frequency, response, reference_hz) - drop_db
    gain = gain_db(response)
    start = np.searchsorted(frequency, reference_hz)
    for k in range(max(start, 1), len(frequency)):
        if gain[k - 1] >= level > gain[k]:
            x0, x1 = np.log10(frequency[k - 1]), np.log10(frequency[k])
            fraction = (gain[k - 1] - level) / (gain[k - 1] - gain[k])
            return float(10 ** (x0 + fraction * (x1 - x0)))
    raise MeasureError("the response never falls to the -3 dB level")


def attenuation_db(frequency, response, at_hz=500.0, reference_hz=10.0):
    """How far the gain at at_hz lies below the gain at the reference."""
    return gain_at(frequency, response, reference_hz) - gain_at(frequency, response, at_hz)


def tone(time, signal, frequency_hz, periods=1, harmonics=9, samples=4096):
    """Amplitudes of the fundamental and its harmonics over the last whole periods."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.ndim != 1:
        raise MeasureError("time and signal differ in shape")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise")
    window = periods / frequency_hz
    if time[-1] - time[0] < window * (1 - 1e-9):
        raise MeasureError("the record is shorter than the periods asked for")
    count = samples * periods
    grid = time[-1] - window + np.arange(count) * (window / count)
    uniform = np.interp(grid, time, signal)
    spectrum = np.fft.rfft(uniform) / count * 2
    bins = periods * np.arange(1, harmonics + 1)
    if bins[-1] >= len(spectrum):
        raise MeasureError("too few samples for the harmonics asked for")
    return np.abs(spectrum[bins]), float(np.real(spectrum[0]) / 2)


def thd_db(time, signal, frequency_hz, periods=1, harmonics=9):
    """Total harmonic distortion in dB over the last whole periods."""
    amplitudes, _ = tone(time, signal, frequency_hz, periods, harmonics)
    if amplitudes[0] <= 0:
        raise MeasureError("no fundamental")
    return float(20 * np.log10(np.sqrt(np.sum(amplitudes[1:] ** 2)) / amplitudes[0]))


def noise_vrms(frequency, density, low_hz=1.0, high_hz=250.0):
    """Integrate a noise density in V/sqrt(Hz) from low_hz to high_hz."""
    frequency, density = _ascending(frequency, density)
    density = np.asarray(density, dtype=float)
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise MeasureError("noise density must be finite and not negative")
    if low_hz < frequency[0] * (1 - 1e-9) or high_hz > frequency[-1] * (1 + 1e-9):
        raise MeasureError("the band lies outside the sweep")
    inside = (frequency > low_hz) & (frequency < high_hz)
    points = np.concatenate(([low_hz], frequency[inside], [high_hz]))
    power = np.interp(points, frequency, density ** 2)
    return float(np.sqrt(np.trapezoid(power, points)))


def phase_margin_deg(frequency, loop_gain):
    """Phase margin of a return ratio T, where the closed loop goes as 1 / (1 + T)."""
    frequency, loop_gain = _ascending(frequency, loop_gain)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    magnitude = np.abs(loop_gain)
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    if magnitude[0] <= 1:
        raise MeasureError("loop gain is below 1 at the lowest frequency")
    start = (phase[0] + 180.0) % 360.0 - 180.0
    if abs(start) > 90.0:
        raise MeasureError(f"loop gain starts at {start:.0f} deg, not near 0: check its sign")
    phase = phase - (phase[0] - start)
    for k in range(1, len(frequency)):
        if magnitude[k - 1] > 1 >= magnitude[k]:
            x0, x1 = np.log10(magnitude[k - 1]), np.log10(magnitude[k])
            fraction = x0 / (x0 - x1)
            crossing_phase = phase[k - 1] + fraction * (phase[k] - phase[k - 1])
            return float(180.0 + crossing_phase)
    raise MeasureError("loop gain never falls to 1")


def worst(values, bound):
    """Pick the worst of named values against a bound of kind 'min' or 'max'."""
    if not values:
        raise MeasureError("no values to pick from")
    if bound not in ("min", "max"):
        raise MeasureError(f"unknown bound {bound!r}")
    pick = min if bound == "min" else max
    name = pick(values, key=lambda key: values[key])
    return name, values[name]


def _record(time, *columns):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or len(time) < 2:
        raise MeasureError("need at least two time points")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time must not fall")
    out = [np.asarray(column, dtype=float) for column in columns]
    for column in out:
        if column.shape != time.shape:
            raise MeasureError("time and signal differ in length")
    return (time, *out)


def crossings(time, signal, level, rising=True):
    """Times at which a signal crosses a level, rising or falling, by linear interpolation."""
    time, signal = _record(time, signal)
    above = signal > level
    if rising:
        steps = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        steps = np.nonzero(above[:-1] & ~above[1:])[0]
    times = []
    for k in steps:
        span = signal[k + 1] - signal[k]
        fraction = (level - signal[k]) / span
        times.append(float(time[k] + fraction * (time[k + 1] - time[k])))
    return times


def code_after_done(time, done, bits, level, delay):
    """The code on bits (LSB first), read delay seconds after done first rises through level.

    The last search decision and done change on the same clock edge, so the bits are
    read once they have landed, never at the done edge itself.
    """
    rises = crossings(time, done, level)
    if not rises:
        raise MeasureError("done never rises")
    moment = rises[0] + delay
    time = np.asarray(time, dtype=float)
    if time[-1] < moment:
        raise MeasureError("the record ends before the code has landed")
    code = 0
    for weight, bit in enumerate(bits):
        _, bit = _record(time, bit)
        code |= int(np.interp(moment, time, bit) > level) << weight
    return code, rises[0]


def _settle_ends(time, settle, level):
    """The times at which the trials' settle phases end."""
    ends = crossings(time, settle, level, rising=False)
    if not ends:
        raise MeasureError("settle never falls")
    return ends


def _trials(time, settle, compare, level):
    """Each trial's end of settle and the first compare clock after it."""
    compares = crossings(time, compare, level)
    trials = []
    for end in _settle_ends(time, settle, level):
        following = [moment for moment in compares if moment > end]
        if not following:
            raise MeasureError(f"no compare after the settle phase that ends at {end:.6g} s")
        trials.append((end, following[0]))
    return trials


def trial_common_mode_errors(time, settle, compare, gate_cm, vcm, level, before=1e-6):
    """For each trial, the gates' common mode at the end of settle less the vcm settled at its compare.

    A trial's settle phase ends on a falling settle, and vcm is taken just before the
    compare clock that follows, when the trial's rail has had the whole trial to settle.
    """
    time, settle, compare, gate_cm, vcm = _record(time, settle, compare, gate_cm, vcm)
    errors = []
    for end, moment in _trials(time, settle, compare, level):
        gates = np.interp(end - before, time, gate_cm)
        settled = np.interp(moment - before, time, vcm)
        errors.append(float(gates - settled))
    return errors


def trial_common_mode_drifts(time, settle, gate_cm, level, after=40e-6, before=1e-6):
    """For each trial, how far the floating gates' common mode moves after settle ends.

    The gates' common mode is taken just before settle falls and again a fixed time
    later, once the step has reached the gates and the switches' own charge has gone.
    """
    time, settle, gate_cm = _record(time, settle, gate_cm)
    ends = _settle_ends(time, settle, level)
    drifts = []
    for end in ends:
        if end + after > time[-1]:
            raise MeasureError(f"the record ends within {after:g} s of the settle phase that ends at {end:.6g} s")
        drifts.append(float(np.interp(end + after, time, gate_cm) - np.interp(end - before, time, gate_cm)))
    return drifts


def compare_common_mode_errors(time, settle, compare, gate_cm, vcm, level, before=1e-6):
    """For each trial, the gates' common mode less vcm, both just before the trial's compare.

    A trial's compare is the first compare clock after its settle phase ends; the
    gates have floated through the whole integrating phase by then.
    """
    time, settle, compare, gate_cm, vcm = _record(time, settle, compare, gate_cm, vcm)
    errors = []
    for _, moment in _trials(time, settle, compare, level):
        moment -= before
        errors.append(float(np.interp(moment, time, gate_cm) - np.interp(moment, time, vcm)))
    return errors


def drift_temperatures(temperature, kelvin=20.0, low=0.0, high=70.0):
    """The temperatures kelvin below and above the corner's that lie within low to high."""
    if not low <= temperature <= high:
        raise MeasureError(f"{temperature} C lies outside {low} to {high} C")
    return [t for t in (temperature - kelvin, temperature + kelvin) if low <= t <= high]
