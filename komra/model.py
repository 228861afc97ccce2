# KOMRA half-circuit model

import dataclasses

import numpy as np
import scipy.optimize
import skrf

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
REFERENCE_KELVIN = 290.0

# Test conditions of the specification, a half circuit
SOURCE_OHM = 50.0
LOAD_OHM = 1000.0
LOAD_FARAD = 100e-15

# Nodes of the half circuit: the six wired nodes first, then the devices' inner nodes
WIRED = ("in", "col", "emit", "lg1", "lg2", "out")
NODES = WIRED + ("pair_base", "pair_emitter", "follower_base", "follower_emitter")
INDEX = {name: number for number, name in enumerate(NODES)}


@dataclasses.dataclass
class HybridPi:
    """Small-signal transistor, many instances in parallel, with the currents that make its noise."""

    gm: float
    rpi: float
    cpi: float
    cmu: float
    cmux: float
    rb: float
    re: float
    ro: float
    ccs: float = 0.0
    ic: float = 0.0
    ib: float = 0.0


@dataclasses.dataclass
class Branch:
    """Two-terminal element as a pi: series conductance and capacitance, a capacitance at each end."""

    g: float
    c: float = 0.0
    c1: float = 0.0
    c2: float = 0.0
    noisy: bool = True


@dataclasses.dataclass
class Stage:
    """One half of the differential stage in one range, at one corner."""

    pair: HybridPi
    follower: HybridPi
    emitter: Branch
    load: Branch
    feedback: Branch
    leg_collector: Branch
    switch: Branch
    leg_input: Branch
    sense: Branch
    clamp: Branch
    sink: Branch
    sink_current: float
    wiring: np.ndarray
    kelvin: float
    neutralizer: Branch | None = None

    def branches(self):
        """Return each branch with the two nodes it joins, None for ground."""
        return [
            (self.emitter, "emit", None),
            (self.load, "col", None),
            (self.feedback, "col", "in"),
            (self.leg_collector, "col", "lg1"),
            (self.switch, "lg1", "lg2"),
            (self.leg_input, "lg2", "in"),
            (self.sense, "col", None),
            (self.clamp, "col", None),
            (self.sink, "out", None),
        ]


def _conductance(matrix, a, b, value):
    """Stamp an admittance between nodes a and b (None for ground) into a stack of matrices."""
    if a is not None:
        matrix[:, a, a] += value
    if b is not None:
        matrix[:, b, b] += value
    if a is not None and b is not None:
        matrix[:, a, b] -= value
        matrix[:, b, a] -= value


def stamp_device(matrix, omega, device, base, collector, emitter, inner_base, inner_emitter):
    """Stamp a hybrid pi between its terminals, with rb and re to its inner nodes and Ccs to ground."""
    _conductance(matrix, base, inner_base, 1 / device.rb)
    _conductance(matrix, base, collector, 1j * omega * device.cmux)
    _conductance(matrix, inner_base, inner_emitter, 1 / device.rpi + 1j * omega * device.cpi)
    _conductance(matrix, inner_base, collector, 1j * omega * device.cmu)
    _conductance(matrix, collector, inner_emitter, 1 / device.ro)
    _conductance(matrix, inner_emitter, emitter, 1 / device.re)
    _conductance(matrix, collector, None, 1j * omega * device.ccs)

    # Transconductance from the inner base-emitter voltage into the collector
    for node, sign in ((collector, 1), (inner_emitter, -1)):
        if node is not None:
            matrix[:, node, inner_base] += sign * device.gm
            matrix[:, node, inner_emitter] -= sign * device.gm


def stamp_branch(matrix, omega, branch, a, b):
    """Stamp a pi branch between nodes a and b, None for ground."""
    _conductance(matrix, a, b, branch.g + 1j * omega * branch.c)
    _conductance(matrix, a, None, 1j * omega * branch.c1)
    _conductance(matrix, b, None, 1j * omega * branch.c2)


def node_matrix(stage, frequency):
    """Return the nodal admittance matrix of the half circuit, without source and load."""
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    matrix = np.zeros((omega.size, len(NODES), len(NODES)), dtype=complex)
    node = INDEX.get

    # Pair and follower
    stamp_device(matrix, omega, stage.pair, node("in"), node("col"), node("emit"), node("pair_base"), node("pair_emitter"))
    stamp_device(matrix, omega, stage.follower, node("col"), None, node("out"), node("follower_base"), node("follower_emitter"))

    # Loads, feedback legs, degeneration and the loading of the other blocks
    for branch, a, b in stage.branches():
        stamp_branch(matrix, omega, branch, node(a), node(b))

    # Neutralizing capacitor from the collector to the other side's base
    # Stamp its series part with a plus sign off the diagonal, since the far end is the mirror
    # node of the base and swings in antiphase.
    if stage.neutralizer is not None:
        col, base = node("col"), node("in")
        series = 1j * omega * stage.neutralizer.c + stage.neutralizer.g
        for a, b in ((col, col), (base, base), (col, base), (base, col)):
            matrix[:, a, b] += series
        _conductance(matrix, col, None, 1j * omega * stage.neutralizer.c1)
        _conductance(matrix, base, None, 1j * omega * stage.neutralizer.c2)

    # Wire capacitance among the wired nodes
    count = len(WIRED)
    matrix[:, :count, :count] += 1j * omega[:, None, None] * stage.wiring[None, :, :]
    return matrix


def kron(matrix, keep):
    """Reduce a stack of nodal matrices to the nodes in keep."""
    others = [number for number in range(matrix.shape[1]) if number not in keep]
    if not others:
        return matrix[:, keep][:, :, keep]
    pp = matrix[:, keep][:, :, keep]
    pi = matrix[:, keep][:, :, others]
    ip = matrix[:, others][:, :, keep]
    ii = matrix[:, others][:, :, others]
    return pp - pi @ np.linalg.solve(ii, ip)


def frequency_axis(frequency):
    return skrf.Frequency.from_f(np.asarray(frequency, dtype=float), unit="Hz")


def two_port(stage, frequency):
    """Return the half circuit from input pin to output pin as a network in 50 ohm."""
    y = kron(node_matrix(stage, frequency), [INDEX["in"], INDEX["out"]])
    return skrf.Network(frequency=frequency_axis(frequency), y=y, z0=SOURCE_OHM)


def load_network(frequency):
    """Return the specified output load of one side as a one-port."""
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    z = 1 / (1 / LOAD_OHM + 1j * omega * LOAD_FARAD)
    return skrf.Network(frequency=frequency_axis(frequency), z=z[:, None, None], z0=SOURCE_OHM)


def transfer(network, load):
    """Return Vout,d / Vs,d of a half-circuit network from its ABCD parameters and the load."""
    a = network.a
    z_load = load.z[:, 0, 0]
    return 1 / (a[:, 0, 0] + a[:, 0, 1] / z_load + SOURCE_OHM * (a[:, 1, 0] + a[:, 1, 1] / z_load))


def transducer_gain(stage, frequency):
    """Return the complex transducer gain 2 Vout,d / Vs,d into the specified load."""
    return 2 * transfer(two_port(stage, frequency), load_network(frequency))


def s11(stage, frequency):
    """Return the differential input reflection in 100 ohm, with the specified load on the output."""
    return (two_port(stage, frequency) ** load_network(frequency)).s[:, 0, 0]


def group_delay(frequency, gain):
    """Return the group delay in s of a complex transfer, from its unwrapped phase."""
    phase = np.unwrap(np.angle(gain))
    return -np.gradient(phase, 2 * np.pi * np.asarray(frequency, dtype=float))


def noise_figure(stage, frequency):
    """Return the noise figure in dB for the 50 ohm half source at 290 K."""
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    matrix = node_matrix(stage, frequency)
    node = INDEX.get
    matrix[:, node("in"), node("in")] += 1 / SOURCE_OHM
    matrix[:, node("out"), node("out")] += 1 / LOAD_OHM + 1j * omega * LOAD_FARAD
    impedance = np.linalg.inv(matrix)
    out = node("out")
    thermal = 4 * BOLTZMANN * stage.kelvin

    # Noise currents of every source, as node pairs and spectral densities
    sources = []
    for device, base, collector, emitter, inner_base, inner_emitter in (
        (stage.pair, "in", "col", "emit", "pair_base", "pair_emitter"),
        (stage.follower, "col", None, "out", "follower_base", "follower_emitter"),
    ):
        sources += [
            (base, inner_base, thermal / device.rb),
            (inner_emitter, emitter, thermal / device.re),
            (inner_base, inner_emitter, 2 * CHARGE * abs(device.ib)),
            (collector, inner_emitter, 2 * CHARGE * abs(device.ic)),
        ]
    for branch, a, b in stage.branches():
        if branch.noisy:
            sources.append((a, b, thermal * max(branch.g, 0.0)))
    sources.append(("out", None, 2 * CHARGE * stage.sink_current))

    # Sum their output noise against that of the source resistor
    amplifier = np.zeros(omega.size)
    def transimpedance(name):
        return impedance[:, out, node(name)] if name is not None else 0

    for a, b, density in sources:
        amplifier += np.abs(transimpedance(a) - transimpedance(b)) ** 2 * density
    source = np.abs(impedance[:, out, node("in")]) ** 2 * 4 * BOLTZMANN * REFERENCE_KELVIN / SOURCE_OHM
    return 10 * np.log10(1 + amplifier / source)


def device_y(device, frequency):
    """Return the common-emitter Y parameters of a hybrid pi, base port first."""
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    matrix = np.zeros((omega.size, 4, 4), dtype=complex)
    stamp_device(matrix, omega, device, 0, 1, None, 2, 3)
    return kron(matrix, [0, 1])


# Large-signal half circuits, both sides, at DC


@dataclasses.dataclass
class Junction:
    """Exponential transistor: collector current Is exp(Vbe / nVt), current gain beta."""

    saturation: float
    thermal: float
    beta: float

    def vbe(self, collector_current):
        return self.thermal * np.log(collector_current / self.saturation)

    def current(self, vbe):
        return self.saturation * np.exp(np.minimum(vbe, 1.5) / self.thermal)


@dataclasses.dataclass
class LargeSignal:
    """Both sides of the stage at DC, with the tail and follower sinks held at their currents."""

    pair: Junction
    follower: Junction
    clamp: Junction
    pair_base_ohm: float
    pair_emitter_ohm: float
    follower_base_ohm: float
    follower_emitter_ohm: float
    load_ohm: float
    feedback_ohm: float
    sense_ohm: float
    tail_current: float
    sink_current: float
    vcc: float
    vcmi: float


# Unknowns of the large-signal solve
UNKNOWNS = ("base_a", "base_b", "col_a", "col_b", "out_a", "out_b", "vbe_a", "vbe_b", "tail")


def _residuals(x, circuit, drive, pins, shifts):
    """Return the scaled Kirchhoff residuals of both sides at the unknowns x."""
    base = x[0:2]
    col = x[2:4]
    out = x[4:6]
    vbe = x[6:8]
    tail = x[8]
    pair, follower, clamp = circuit.pair, circuit.follower, circuit.clamp
    ic = pair.current(vbe)
    ib = ic / pair.beta
    ie = ic + ib
    cm = col.mean()

    # Follower currents from the output voltages
    ie_follower = circuit.sink_current + out / LOAD_OHM
    ic_follower = ie_follower * follower.beta / (follower.beta + 1)
    ib_follower = ie_follower - ic_follower

    # Kirchhoff at base, collector and output, then each pair device and the tail
    if pins is None:
        source = (drive - base) / SOURCE_OHM
        base_kcl = source + (col - base) / circuit.feedback_ohm - ib
    else:
        base_kcl = (pins - base) / SOURCE_OHM * 1e3
    load_ohm = circuit.load_ohm * (1 + shifts["load"])
    col_kcl = (
        (circuit.vcc - col) / load_ohm
        + clamp.current(circuit.vcc - col)
        - ic
        - (col - base) / circuit.feedback_ohm
        - (col - cm) / circuit.sense_ohm
        - ib_follower
    )
    follower_kvl = (
        col
        - ib_follower * circuit.follower_base_ohm
        - shifts["follower"]
        - follower.vbe(np.maximum(ic_follower, 1e-12))
        - ie_follower * circuit.follower_emitter_ohm
        - out
    )
    pair_kvl = (
        base
        - ib * circuit.pair_base_ohm
        - shifts["pair"]
        - vbe
        - ie * circuit.pair_emitter_ohm
        - tail
    )
    tail_kcl = ie.sum() - circuit.tail_current
    scale = circuit.tail_current
    return np.concatenate([base_kcl / scale, col_kcl / scale, follower_kvl, pair_kvl, [tail_kcl / scale]])


NO_SHIFT = {"pair": np.zeros(2), "follower": np.zeros(2), "load": np.zeros(2)}


def solve_dc(circuit, drive=None, pins=None, shifts=None, start=None):
    """Solve both sides at DC for a differential source or for input pins held differentially.

    drive is the open-circuit differential source voltage around VCMI through 50 ohm a side,
    pins the differential voltage held at the input pins. shifts adds a voltage in series with
    each side's pair and follower base, and a relative change to each load, the way a mismatch
    does.
    """
    shifts = shifts or NO_SHIFT
    if (drive is None) == (pins is None):
        raise ValueError("give either a source drive or a pin voltage")
    sides = np.array([0.5, -0.5])
    drive_sides = None if drive is None else circuit.vcmi + sides * drive
    pin_sides = None if pins is None else circuit.vcmi + sides * pins
    if start is None:
        half = circuit.tail_current / 2
        col = circuit.vcmi
        out = col - circuit.follower.vbe(circuit.sink_current + col / LOAD_OHM)
        tail = circuit.vcmi - circuit.pair.vbe(half) - half * circuit.pair_emitter_ohm
        vbe = circuit.pair.vbe(half)
        start = np.array([circuit.vcmi, circuit.vcmi, col, col, out, out, vbe, vbe, tail])
    found = scipy.optimize.root(_residuals, start, args=(circuit, drive_sides, pin_sides, shifts), method="hybr", tol=1e-12)
    # Judge the solve by its residuals, since hybr can stop short of its step tolerance at a solution
    if np.max(np.abs(_residuals(found.x, circuit, drive_sides, pin_sides, shifts))) > 1e-9:
        raise ArithmeticError(f"the large-signal solve did not converge: {found.message}")
    return found.x


def output_differential(x):
    """Return the differential output, side b less side a, which follows the input."""
    return x[UNKNOWNS.index("out_b")] - x[UNKNOWNS.index("out_a")]


def follow(circuit, state, last, drive, depth=0):
    """Solve at drive from the solution at last, halving the step where Newton loses its way."""
    try:
        return solve_dc(circuit, drive=drive, start=state)
    except ArithmeticError:
        if depth >= 10:
            raise
        middle = (last + drive) / 2
        state = follow(circuit, state, last, middle, depth + 1)
        return follow(circuit, state, middle, drive, depth + 1)


def quasi_static_gain(circuit, amplitudes, points=64):
    """Return the transducer gain at the fundamental of a sine of each open-circuit amplitude."""
    phase = 2 * np.pi * np.arange(points) / points
    rest = solve_dc(circuit, drive=0.0)
    gains = []
    for amplitude in amplitudes:
        outputs = []
        state, last = rest, 0.0
        for drive in amplitude * np.sin(phase):
            state = follow(circuit, state, last, drive)
            last = drive
            outputs.append(output_differential(state))
        fundamental = 2 * np.fft.rfft(outputs)[1] / points
        gains.append(2 * abs(fundamental) / amplitude)
    return np.array(gains)


def available_amplitude(dbm):
    """Return the open-circuit differential peak of a 100 ohm source of this available power."""
    watts = 1e-3 * 10 ** (np.asarray(dbm, dtype=float) / 10)
    return np.sqrt(8 * 2 * SOURCE_OHM * watts)


def compression(circuit, small_signal_db, dbm):
    """Return the gain in dB at 5 GHz at each available input power.

    The nonlinearity is taken at DC and scaled by the small-signal gain at the frequency, which
    leaves out the capacitances at large signal.
    """
    amplitudes = available_amplitude(dbm)
    reference = quasi_static_gain(circuit, [amplitudes.min() / 100])[0]
    return small_signal_db + 20 * np.log10(quasi_static_gain(circuit, amplitudes) / reference)


def one_db_point(dbm, gain_db):
    """Return the input power where the gain first falls 1 dB below its first value."""
    drop = gain_db[0] - np.asarray(gain_db)
    above = np.nonzero(drop >= 1.0)[0]
    if not above.size:
        raise ValueError("the gain does not fall by 1 dB over the powers given")
    k = above[0]
    if k == 0:
        raise ValueError("the gain is already 1 dB down at the first power")
    return float(np.interp(1.0, [drop[k - 1], drop[k]], [dbm[k - 1], dbm[k]]))


# Offset


def offset_sensitivity(circuit, step=1e-4):
    """Return the input offset that a unit shift of each side's pair, follower and load gives."""
    nominal = solve_dc(circuit, pins=0.0)
    gain = (output_differential(solve_dc(circuit, pins=step, start=nominal)) - output_differential(nominal)) / step
    sensitivity = {}
    for device in NO_SHIFT:
        for side in (0, 1):
            shifts = {key: np.zeros(2) for key in NO_SHIFT}
            shifts[device][side] = step
            moved = output_differential(solve_dc(circuit, pins=0.0, shifts=shifts, start=nominal))
            sensitivity[(device, side)] = -(moved - output_differential(nominal)) / step / gain
    return sensitivity


def offset_draws(circuit, spreads, counts, draws, seed):
    """Return input offsets in V of the model over random mismatch draws.

    spreads gives the sigma of one instance, in V of Vbe for the pair and the follower and
    relative for the load, and counts the instances a side. A side's shift is the mean of
    its instances.
    """
    sensitivity = offset_sensitivity(circuit)
    generator = np.random.default_rng(seed)
    offsets = np.zeros(draws)
    for (device, side), weight in sensitivity.items():
        shifts = generator.normal(0.0, spreads[device], size=(draws, counts[device])).mean(axis=1)
        offsets += weight * shifts
    return offsets


def offset_sigma(circuit, spreads, counts):
    """Return the sigma in V of the input offset, from the sensitivities."""
    sensitivity = offset_sensitivity(circuit)
    variance = sum(weight**2 * spreads[device] ** 2 / counts[device] for (device, side), weight in sensitivity.items())
    return float(np.sqrt(variance))


# Parameter files


def _plain(value):
    if isinstance(value, np.ndarray):
        return value.tolist()
    if isinstance(value, (np.floating, np.integer)):
        return value.item()
    if isinstance(value, dict):
        return {key: _plain(item) for key, item in value.items()}
    return value


def to_dict(stage, circuit):
    """Return the small- and large-signal parameters of one range as plain numbers."""
    return {"stage": _plain(dataclasses.asdict(stage)), "large_signal": _plain(dataclasses.asdict(circuit))}


def from_dict(data):
    """Return the stage and the large-signal circuit of one range written by to_dict."""
    stage = dict(data["stage"])
    stage["pair"] = HybridPi(**stage["pair"])
    stage["follower"] = HybridPi(**stage["follower"])
    for name in ("emitter", "load", "feedback", "leg_collector", "switch", "leg_input", "sense", "clamp", "sink"):
        stage[name] = Branch(**stage[name])
    if stage.get("neutralizer") is not None:
        stage["neutralizer"] = Branch(**stage["neutralizer"])
    stage["wiring"] = np.array(stage["wiring"], dtype=float)
    if stage["wiring"].shape != (len(WIRED), len(WIRED)):
        raise ValueError(f"the wire capacitance matrix has shape {stage['wiring'].shape}")
    circuit = dict(data["large_signal"])
    for name in ("pair", "follower", "clamp"):
        circuit[name] = Junction(**circuit[name])
    return Stage(**stage), LargeSignal(**circuit)
