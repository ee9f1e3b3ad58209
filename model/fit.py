"""Model parameters from block benches"""

import math
from dataclasses import dataclass

import numpy as np
from scipy import optimize

from model.ladder import Admittance, ModelError

# kit's cmim_core model card at its nominal temperature: area and perimeter capacitance
CMIM_AREA = 1.5e-15
CMIM_PERIMETER = 40e-18


def admittance(columns, frequency):
    """Port admittance from one column of port currents for each driven port (1 V differential)."""
    columns = [np.asarray(column, dtype=complex) for column in columns]
    ports = len(columns)
    if ports == 0 or any(column.shape != (ports,) for column in columns):
        raise ModelError(f"need {ports} port currents for each of {ports} drives")
    if not frequency > 0:
        raise ModelError("the admittance needs a frequency above zero")
    matrix = np.array(columns).T
    if not np.all(np.isfinite(matrix)):
        raise ModelError("port currents hold values that are not finite")
    return Admittance(matrix.real, matrix.imag / (2 * math.pi * frequency))


def cubic(voltage, current, span):
    """Fit current = a0 + gm v + a2 v^2 + g3 v^3 over |v| <= span; return gm and g3."""
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    if voltage.shape != current.shape or voltage.ndim != 1:
        raise ModelError("sweep voltage and current differ in shape")
    if not (np.all(np.isfinite(voltage)) and np.all(np.isfinite(current))):
        raise ModelError("sweep holds values that are not finite")
    inside = np.abs(voltage) <= span * (1 + 1e-9)
    if np.count_nonzero(inside) < 7 or np.count_nonzero(voltage[inside] > 0) < 3 or np.count_nonzero(voltage[inside] < 0) < 3:
        raise ModelError(f"too few sweep points within {span * 1e3:g} mV for a cubic")
    v = voltage[inside]
    i = current[inside]
    basis = np.vstack([np.ones_like(v), v, v**2, v**3]).T
    coefficients, *_ = np.linalg.lstsq(basis, i, rcond=None)
    residual = i - basis @ coefficients
    scale = np.max(np.abs(i - coefficients[0]))
    if scale <= 0 or coefficients[1] == 0:
        raise ModelError("the sweep shows no transconductance")

    # a cubic that misses its own points by 0.1% of the swing is the wrong form for this range
    if np.sqrt(np.mean(residual**2)) > 1e-3 * scale:
        raise ModelError("the cubic does not fit the sweep")
    return float(coefficients[1]), float(coefficients[3])


def surface(input_voltage, output_voltage, current, span, tolerance):
    """Fit a full cubic in the differential input and output voltage over |v| <= span on both axes.

    Returns the coefficients as {(power of input, power of output): value}.
    """
    vi = np.asarray(input_voltage, dtype=float)
    vo = np.asarray(output_voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    if not (vi.shape == vo.shape == current.shape) or vi.ndim != 1:
        raise ModelError("sweep voltages and current differ in shape")
    if not (np.all(np.isfinite(vi)) and np.all(np.isfinite(vo)) and np.all(np.isfinite(current))):
        raise ModelError("sweep holds values that are not finite")
    inside = (np.abs(vi) <= span * (1 + 1e-9)) & (np.abs(vo) <= span * (1 + 1e-9))
    if len(np.unique(vi[inside])) < 5 or len(np.unique(vo[inside])) < 5:
        raise ModelError(f"too few sweep points within {span * 1e3:g} mV for a surface")
    terms = [(a, b) for a in range(4) for b in range(4) if a + b <= 3]
    basis = np.array([vi[inside] ** a * vo[inside] ** b for a, b in terms]).T
    coefficients, *_ = np.linalg.lstsq(basis, current[inside], rcond=None)
    fitted = dict(zip(terms, (float(c) for c in coefficients)))
    residual = current[inside] - basis @ coefficients
    swing = np.max(np.abs(current[inside] - fitted[(0, 0)]))
    if swing <= 0 or np.sqrt(np.mean(residual**2)) > tolerance * swing:
        raise ModelError("a cubic surface does not fit the sweep")
    return fitted


def transfer_surface(input_voltage, output_voltage, delivered, span):
    """Differential output current: Gm and the third-order terms (u^3, u^2 vo, u vo^2, vo^3) over Gm."""
    fitted = surface(input_voltage, output_voltage, delivered, span, 1e-3)
    gm = fitted[(1, 0)]
    if not gm > 0:
        raise ModelError("the sweep shows no transconductance")
    return gm, tuple(fitted[term] / gm for term in ((3, 0), (2, 1), (1, 2), (0, 3)))


def common_square(input_voltage, output_voltage, current, span):
    """Common-mode output current: the coefficients of input^2 and output^2 (A/V^2)."""
    fitted = surface(input_voltage, output_voltage, current, span, 1e-2)
    return fitted[(2, 0)], fitted[(0, 2)]


@dataclass
class FlickerNoise:
    """Power density white + flicker / f, in A^2/Hz."""

    white: float
    flicker: float

    def __call__(self, frequency):
        frequency = np.asarray(frequency, dtype=float)
        return self.white + self.flicker / frequency

    def corner_hz(self):
        return self.flicker / self.white if self.white > 0 else math.inf


def flicker_noise(frequency, density, low_hz=0.5, high_hz=400.0, tolerance=0.1):
    """Fit white + flicker / f to a noise density in units/sqrt(Hz), by relative error in power."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.ndim != 1:
        raise ModelError("noise frequency and density differ in shape")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise ModelError("noise holds values that are not finite")
    inside = (frequency >= low_hz * (1 - 1e-9)) & (frequency <= high_hz * (1 + 1e-9))
    if np.count_nonzero(inside) < 4:
        raise ModelError(f"too few noise points from {low_hz:g} to {high_hz:g} Hz")
    f = frequency[inside]
    power = density[inside] ** 2
    if np.any(power <= 0):
        raise ModelError("noise density is zero or negative")
    basis = np.vstack([np.ones_like(f), 1 / f]).T / power[:, None]
    (white, flicker), _ = optimize.nnls(basis, np.ones_like(f))
    fitted = FlickerNoise(float(white), float(flicker))
    error = fitted(f) / power - 1
    if np.max(np.abs(error)) > tolerance:
        raise ModelError(f"noise fit misses the density by {100 * np.max(np.abs(error)):.0f}%")
    return fitted


def cmim_coefficients(sides_um, capacitances):
    """Area (F/um^2) and perimeter (F/um) capacitance from square capacitors of two sides."""
    if len(sides_um) != 2 or len(capacitances) != 2 or sides_um[0] == sides_um[1]:
        raise ModelError("need two square capacitors of different sides")
    matrix = np.array([[side**2, 4 * side] for side in sides_um], dtype=float)
    area, perimeter = np.linalg.solve(matrix, np.asarray(capacitances, dtype=float))
    if area <= 0 or perimeter < 0:
        raise ModelError("capacitor bench gave a capacitance that is not positive")
    return float(area), float(perimeter)


def drawn_at_corner(design, area, perimeter):
    """A design capacitor of two square halves, sized with the nominal card, at the corner's coefficients."""
    half = design / 2
    side = (-4 * CMIM_PERIMETER + math.sqrt(16 * CMIM_PERIMETER**2 + 4 * CMIM_AREA * half)) / (2 * CMIM_AREA)
    return 2 * (area * side**2 + 4 * perimeter * side)
