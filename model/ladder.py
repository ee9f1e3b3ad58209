"""FDDTA ladder state equations"""

import math
from dataclasses import dataclass, field

import numpy as np
from scipy import optimize

BOLTZMANN = 1.380649e-23

PROTOTYPE = (0.618, 1.618, 2.000, 1.618, 0.618)

# design constants of the drawn ladder: floating node capacitors, two halves each
UNIT_F = 152.8e-12
DRAWN_F = (44.20e-12, 121.20e-12, 150.40e-12, 121.20e-12, 43.80e-12)
WIRE_F = 20e-15
LOAD_F = 2e-12
SOURCE_OHMS = 100e3

# input divider, R1 a side in series and R2 across the gates, from the drawn rhigh
DIVIDER_OHMS = (5.0e6, 12.0e6)

NODES = 7
OUTPUT = 5
GATES = 6
LADDER = [1, 2, 3, 4, 5]

# Ports of each block as (node, orientation): node 0 is the input pin and node 6 the
# input FDDTA's gates. An FDDTA's ports are (pp, pn), (np, nn) and its output, so x0
# reads the gates reversed on its second port and x1 reads v1 reversed.
GYRATORS = (
    ("fddta", ((1, -1), (2, +1), (1, +1))),
    ("fddta", ((1, +1), (3, +1), (2, +1))),
    ("fddta", ((2, +1), (4, +1), (3, +1))),
    ("fddta", ((3, +1), (5, +1), (4, +1))),
    ("fddta", ((4, +1), (5, +1), (5, +1))),
)
STRUCTURE = (("fddta", ((GATES, +1), (GATES, -1), (1, +1))),) + GYRATORS

# one OTA straight on the input pin, without the divider, for checks of the equations
SINGLE_INPUT = (("ota", ((0, +1), (1, +1))),) + GYRATORS

# forward paths that carry the cubic term: (output port, input port) of each block
FORWARD = {"ota": ((1, 0),), "fddta": ((2, 0), (2, 1))}

# OTAs whose noise each block puts on its output port
OTAS = {"ota": 1, "fddta": 2}


class ModelError(ValueError):
    pass


@dataclass
class Admittance:
    """Differential port admittance Y = G + s C of one block, currents into the block."""

    conductance: np.ndarray
    capacitance: np.ndarray

    def __post_init__(self):
        self.conductance = np.asarray(self.conductance, dtype=float)
        self.capacitance = np.asarray(self.capacitance, dtype=float)
        shape = self.conductance.shape
        if len(shape) != 2 or shape[0] != shape[1] or self.capacitance.shape != shape:
            raise ModelError("an admittance needs square conductance and capacitance of one size")
        if not (np.all(np.isfinite(self.conductance)) and np.all(np.isfinite(self.capacitance))):
            raise ModelError("admittance holds values that are not finite")

    @property
    def ports(self):
        return self.conductance.shape[0]


@dataclass
class Block:
    """A block's admittance and common-mode port currents, at vcm and with each port's common mode moved by +-step."""

    admittance: Admittance
    step: float = 0.0
    plus: tuple = ()
    minus: tuple = ()
    current: np.ndarray = None
    current_plus: tuple = ()
    current_minus: tuple = ()

    def __post_init__(self):
        ports = self.admittance.ports
        self.tabulated = bool(self.plus)
        if self.tabulated:
            if not self.step > 0:
                raise ModelError("a tabulated block needs a common-mode step above zero")
            for table in (self.plus, self.minus, self.current_plus, self.current_minus):
                if len(table) != ports:
                    raise ModelError(f"a tabulated block needs one entry a port, {ports} in all")
            self.current = np.asarray(self.current, dtype=float)
            self.current_plus = np.array(self.current_plus, dtype=float)
            self.current_minus = np.array(self.current_minus, dtype=float)
            if self.current.shape != (ports,) or self.current_plus.shape != (ports, ports):
                raise ModelError("common-mode currents need one value a port")

    @property
    def ports(self):
        return self.admittance.ports

    def _quadratic(self, base, plus, minus, offsets):
        value = np.array(base, dtype=float)
        for p, offset in enumerate(offsets):
            slope = (plus[p] - minus[p]) / (2 * self.step)
            bend = (plus[p] + minus[p] - 2 * base) / (2 * self.step**2)
            value = value + slope * offset + bend * offset**2
        return value

    def at(self, offsets):
        """Admittance with each port's common mode moved from vcm by offsets, to second order."""
        if not self.tabulated:
            return self.admittance
        base = self.admittance
        conductance = self._quadratic(base.conductance, [y.conductance for y in self.plus],
                                      [y.conductance for y in self.minus], offsets)
        capacitance = self._quadratic(base.capacitance, [y.capacitance for y in self.plus],
                                      [y.capacitance for y in self.minus], offsets)
        return Admittance(conductance, capacitance)

    def common_current(self, offsets):
        """Common-mode current into each port, with each port's common mode moved by offsets."""
        return self._quadratic(self.current, self.current_plus, self.current_minus, offsets)

    def _slope(self, base, plus, minus, port, offset):
        return (plus[port] - minus[port]) / (2 * self.step) + (plus[port] + minus[port] - 2 * base) / self.step**2 * offset

    def common_jacobian(self, offsets):
        """d(common-mode current into port i) / d(common mode of port p), as [i, p]."""
        return np.array([self._slope(self.current, self.current_plus, self.current_minus, p, offset)
                         for p, offset in enumerate(offsets)]).T

    def conductance_slopes(self, offsets):
        """d(conductance) / d(common mode of port p), one matrix a port."""
        base = self.admittance.conductance
        plus = [y.conductance for y in self.plus]
        minus = [y.conductance for y in self.minus]
        return [self._slope(base, plus, minus, p, offset) for p, offset in enumerate(offsets)]


def block(value):
    return value if isinstance(value, Block) else Block(value)


@dataclass
class Parameters:
    """Per-corner parameters of the ladder, all in SI units."""

    ota: object
    fddta: object
    drawn: tuple = DRAWN_F
    wire: float = WIRE_F
    load: float = LOAD_F
    source_ohms: float = SOURCE_OHMS
    divider_ohms: tuple = DIVIDER_OHMS
    structure: tuple = STRUCTURE
    cubic: tuple = (0.0, 0.0, 0.0, 0.0)
    common_square: tuple = (0.0, 0.0)
    output_noise: object = None
    input_noise: object = None
    temperature_c: float = 27.0
    notes: dict = field(default_factory=dict)


class Ladder:
    """The ladder's equations at one corner.

    With differential node voltages v1 to v5, the input pin v0 and floating node
    capacitors C1 to C5, the input FDDTA's gates sit at vg = k v0 with
    k = R2 / (R2 + 2 R1), and the ladder obeys

        2 C1 dv1/dt = Gm (2 vg - v1 - v2) - 4 Go v1
        2 C2 dv2/dt = Gm (v1 - v3)      - 2 Go v2
        2 C3 dv3/dt = Gm (v2 - v4)      - 2 Go v3
        2 C4 dv4/dt = Gm (v3 - v5)      - 2 Go v4
        2 C5 dv5/dt = Gm (v4 - v5)      - 2 Go v5,     vout = v5

    Here every block enters by its measured differential admittance Y = G + s C (the
    current into the p side less that into the n side, per volt between them), so the
    divider stamps 1/R1 between the pin and the gates and 2/R2 across the gates, and
    each node also carries the blocks' own capacitance, their input
    conductance and the small cross terms. Each OTA adds G3 u^3 to its forward current,
    with u its own differential input, and the smaller third-order terms in u and its
    output voltage.
    The blocks' admittances are taken at the common mode of the nodes they sit on, which
    the blocks' own common-mode currents set. Under a signal, each OTA's common-mode
    output current also grows as the square of its differential input and output, which
    moves the nodes' common mode at twice the signal frequency and with it every
    block's admittance.
    """

    def __init__(self, parameters):
        self.parameters = parameters
        p = parameters
        self.structure = p.structure
        self.blocks = {"ota": block(p.ota), "fddta": block(p.fddta)}
        if self.blocks["ota"].ports != 2 or self.blocks["fddta"].ports != 3:
            raise ModelError("the OTA needs two ports and the FDDTA three")
        if len(p.drawn) != 5:
            raise ModelError("the ladder needs five node capacitors")
        self.common_mode = self._common_mode()
        self.capacitance = np.zeros((NODES, NODES))
        self.conductance = np.zeros((NODES, NODES))
        self.drive = np.zeros(NODES)
        self.cubic_paths = []
        self.noise_nodes = []
        self.forward = []
        self.modulated = []
        self.common_sources = []
        common_jacobian = np.zeros((NODES, NODES))

        # stamp each block's admittance, at its ports' common mode, onto its nodes
        for kind, ports in self.structure:
            offsets = [self.common_mode[node] for node, _ in ports]
            admittance = self.blocks[kind].at(offsets)
            for i, (node_i, sign_i) in enumerate(ports):
                for j, (node_j, sign_j) in enumerate(ports):
                    self.conductance[node_i, node_j] += sign_i * sign_j * admittance.conductance[i, j]
                    self.capacitance[node_i, node_j] += sign_i * sign_j * admittance.capacitance[i, j]
            for out_port, in_port in FORWARD[kind]:
                out_node, out_sign = ports[out_port]
                in_node, in_sign = ports[in_port]
                forward = admittance.conductance[out_port, in_port]
                orientation = -1 if forward > 0 else 1
                self.cubic_paths.append((out_node, out_sign, in_node, in_sign * orientation, abs(forward)))
                self.forward.append(abs(forward))
            out_node = ports[FORWARD[kind][0][0]][0]
            self.noise_nodes.append(("output", out_node, OTAS[kind]))
            for _, in_port in FORWARD[kind]:
                self.noise_nodes.append(("input", ports[in_port][0], 1))

            # common-mode conductances, and how the block's admittance follows the common mode
            if self.blocks[kind].tabulated:
                jacobian = self.blocks[kind].common_jacobian(offsets)
                for i, (node_i, _) in enumerate(ports):
                    for j, (node_j, _) in enumerate(ports):
                        common_jacobian[node_i, node_j] += jacobian[i, j]
                self.modulated.append((ports, self.blocks[kind].conductance_slopes(offsets)))
            for out_port, in_port in FORWARD[kind]:
                self.common_sources.append((ports[out_port][0], ports[in_port][0]))
        self.common_jacobian = common_jacobian
        self.common_signal = any(p.common_square) and bool(self.modulated)
        if self.common_signal and len(self.modulated) != len(self.structure):
            raise ModelError("the common-mode signal path needs every block tabulated")

        # node capacitors, wire loads and the output load, per side
        self.device_capacitance = np.diag(self.capacitance)[LADDER].copy()
        for k, drawn in enumerate(p.drawn, start=1):
            self.capacitance[k, k] += 2 * drawn + p.wire
        self.capacitance[OUTPUT, OUTPUT] += p.load

        # input divider, when the gates are in use
        self.resistors = []
        if any(node == GATES for _, ports in self.structure for node, _ in ports):
            series, shunt = p.divider_ohms
            if not (series > 0 and shunt > 0):
                raise ModelError("the input divider needs both resistors above zero")
            self.capacitance[GATES, GATES] += p.wire
            self._stamp(0, GATES, 1 / series)
            self._stamp(GATES, None, 2 / shunt)
        else:
            self.conductance[GATES, GATES] = 1.0

        # source resistance, one per side
        self.ideal_source = p.source_ohms == 0
        if not self.ideal_source:
            self.conductance[0, 0] += 1 / p.source_ohms
            self.drive[0] = 1 / p.source_ohms

    def _stamp(self, node_a, node_b, conductance):
        """A resistor's conductance between two nodes, or from one node across its own sides."""
        self.conductance[node_a, node_a] += conductance
        if node_b is not None:
            self.conductance[node_b, node_b] += conductance
            self.conductance[node_a, node_b] -= conductance
            self.conductance[node_b, node_a] -= conductance
        self.resistors.append((node_a, node_b, conductance))

    def _common_mode(self):
        """Each node's common mode against vcm, where the blocks' common-mode currents balance.

        The input pin and the gates sit at vcm through the source and the divider, which
        carry no common-mode current, so only nodes 1 to 5 move.
        """
        if not all(b.tabulated for b in self.blocks.values()):
            return np.zeros(NODES)

        # solve in mV and nA, where the conductances are of order one
        def residual(moved):
            offsets = np.zeros(NODES)
            offsets[LADDER] = moved * 1e-3
            total = np.zeros(NODES)
            for kind, ports in self.structure:
                currents = self.blocks[kind].common_current([offsets[node] for node, _ in ports])
                for (node, _), current in zip(ports, currents):
                    total[node] += current
            return total[LADDER] * 1e9

        solution = optimize.root(residual, np.zeros(len(LADDER)), method="hybr", options={"xtol": 1e-12})
        if not np.all(np.isfinite(solution.x)) or np.max(np.abs(residual(solution.x))) > 1e-6:
            raise ModelError("the ladder's common-mode operating point did not converge")
        moved = solution.x * 1e-3
        largest = np.max(np.abs(moved))
        reach = 2 * min(b.step for b in self.blocks.values())
        if largest > reach:
            raise ModelError(f"a node's common mode moves {largest * 1e3:.1f} mV, beyond the tabulated "
                             f"{reach * 1e3:.1f} mV")
        offsets = np.zeros(NODES)
        offsets[LADDER] = moved
        return offsets

    def node_capacitance(self):
        """C_k of each node as in 2 C_k dv_k/dt, drawn, devices and wires together."""
        return np.diag(self.capacitance)[LADDER] / 2

    def _solve(self, s, source, injection):
        matrix = s * self.capacitance + self.conductance
        injection = np.asarray(injection, dtype=complex)
        if self.ideal_source:
            x = np.zeros(NODES, dtype=complex)
            x[0] = source
            x[1:] = np.linalg.solve(matrix[1:, 1:], injection[1:] - matrix[1:, 0] * source)
            return x
        return np.linalg.solve(matrix, injection + self.drive * source)

    def response(self, frequency):
        """Output over source voltage at each frequency."""
        zero = np.zeros(NODES)
        return np.array([self._solve(2j * math.pi * f, 1.0, zero)[OUTPUT] for f in np.atleast_1d(frequency)])

    def transimpedance(self, frequency, node, back=None):
        """Output voltage per differential current injected into a node, and drawn from back if given."""
        injection = np.zeros(NODES)
        injection[node] = 1.0
        if back is not None:
            injection[back] -= 1.0
        return np.array([self._solve(2j * math.pi * f, 0.0, injection)[OUTPUT] for f in np.atleast_1d(frequency)])

    def input_noise_density(self, frequency):
        """Input-referred noise density in V/sqrt(Hz): every noise current through the equations."""
        p = self.parameters
        if p.output_noise is None:
            raise ModelError("the model has no OTA noise")
        frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
        power = np.zeros(len(frequency))
        transfer = {}
        for role, node, count in self.noise_nodes:
            if role == "input" and p.input_noise is None:
                continue
            if node not in transfer:
                transfer[node] = np.abs(self.transimpedance(frequency, node)) ** 2
            density = p.output_noise(frequency) if role == "output" else p.input_noise(frequency)
            power += count * density * transfer[node]

        # thermal noise of the two source resistors, as a differential current into v0
        kelvin = p.temperature_c + 273.15
        if not self.ideal_source:
            if 0 not in transfer:
                transfer[0] = np.abs(self.transimpedance(frequency, 0)) ** 2
            power += 8 * BOLTZMANN * kelvin / p.source_ohms * transfer[0]

        # thermal noise of the divider, 8 k T over each stamped conductance
        for node_a, node_b, conductance in self.resistors:
            path = np.abs(self.transimpedance(frequency, node_a, node_b)) ** 2
            power += 8 * BOLTZMANN * kelvin * conductance * path
        return np.sqrt(power) / np.abs(self.response(frequency))

    def harmonics(self, amplitude, frequency, count=15, samples=128, tolerance=1e-12, iterations=100):
        """Output harmonics 0 to count for a sine of the given peak, by harmonic balance.

        The cubic currents of the last solution are fed back through the linear
        equations until the node spectra stop moving.
        """
        if samples < 6 * count + 2:
            raise ModelError("too few samples for the harmonics of a cubic")
        omega = 2 * math.pi * frequency
        state = np.zeros((count + 1, NODES), dtype=complex)
        source = np.zeros(count + 1, dtype=complex)
        source[1] = -1j * amplitude
        currents = np.zeros((count + 1, NODES), dtype=complex)
        scale = amplitude
        for _ in range(iterations):
            new = np.array([self._solve(1j * k * omega, source[k], -currents[k]) for k in range(count + 1)])
            if self.ideal_source:
                new[0, 0] = 0.0
            new[0] = new[0].real
            change = np.max(np.abs(new - state))
            state = new
            if change <= tolerance * scale:
                return state[:, OUTPUT]
            currents = self._cubic_spectrum(state, samples)
        raise ModelError(f"harmonic balance did not converge at {amplitude * 1e3:.1f} mV peak")

    def _cubic_spectrum(self, state, samples):
        count = state.shape[0] - 1
        spectrum = np.zeros((samples // 2 + 1, NODES), dtype=complex)
        spectrum[0] = state[0] * samples
        spectrum[1:count + 1] = state[1:] * samples / 2
        waves = np.fft.irfft(spectrum, n=samples, axis=0)

        # third-order terms of each OTA's output current, in its own input u and output
        r30, r21, r12, r03 = self.parameters.cubic
        drawn = np.zeros_like(waves)
        for out_node, out_sign, in_node, in_sign, gm in self.cubic_paths:
            u = in_sign * waves[:, in_node]
            out = out_sign * waves[:, out_node]
            delivered = gm * (r30 * u**3 + r21 * u**2 * out + r12 * u * out**2 + r03 * out**3)
            drawn[:, out_node] -= out_sign * delivered

        # common mode of each node under the signal, then the admittances it moves
        if self.common_signal:
            square_in, square_out = self.parameters.common_square
            sources = np.zeros_like(waves)
            for out_node, in_node in self.common_sources:
                sources[:, out_node] += square_in * waves[:, in_node] ** 2 + square_out * waves[:, out_node] ** 2
            common = np.zeros_like(waves)
            common[:, LADDER] = np.linalg.solve(self.common_jacobian[np.ix_(LADDER, LADDER)],
                                                -sources[:, LADDER].T).T
            for ports, slopes in self.modulated:
                voltages = np.array([sign * waves[:, node] for node, sign in ports])
                for p, (node_p, _) in enumerate(ports):
                    currents = slopes[p] @ voltages
                    for i, (node_i, sign_i) in enumerate(ports):
                        drawn[:, node_i] += sign_i * common[:, node_p] * currents[i]

        result = np.fft.rfft(drawn, axis=0)[:count + 1] * 2 / samples
        result[0] /= 2
        return result

    def thd_db(self, amplitude, frequency=25.0, highest=9):
        tones = np.abs(self.harmonics(amplitude, frequency))
        if tones[1] <= 0:
            raise ModelError("no fundamental at the output")
        distortion = np.sqrt(np.sum(tones[2:highest + 1] ** 2))
        if distortion == 0:
            return -math.inf
        return float(20 * np.log10(distortion / tones[1]))

    def amplitude_at_thd(self, limit_db=-40.0, frequency=25.0,
                         amplitudes=(5e-3, 10e-3, 20e-3, 30e-3, 40e-3, 50e-3, 60e-3),
                         beyond=(80e-3, 100e-3, 130e-3, 160e-3, 200e-3)):
        """Peak input at which THD first reaches limit_db, and the THD at each amplitude tried."""
        tried = [(amplitude, self.thd_db(amplitude, frequency)) for amplitude in amplitudes]
        if tried[0][1] >= limit_db:
            raise ModelError(f"THD is already {tried[0][1]:.1f} dB at the smallest amplitude")

        # go past the listed amplitudes only while THD stays below the limit
        extra = iter(beyond)
        while max(thd for _, thd in tried) < limit_db:
            amplitude = next(extra, None)
            if amplitude is None:
                raise ModelError(f"THD stays below {limit_db:g} dB up to {tried[-1][0] * 1e3:.0f} mV peak")
            tried.append((amplitude, self.thd_db(amplitude, frequency)))

        k = next(k for k, (_, thd) in enumerate(tried) if thd >= limit_db)
        found = optimize.brentq(lambda a: self.thd_db(a, frequency) - limit_db, tried[k - 1][0], tried[k][0],
                                xtol=1e-7)
        return found, tried
