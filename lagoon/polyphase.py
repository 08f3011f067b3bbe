# ------------------------------------------------------------------------------
# polyphase.py    Four-phase RC polyphase filter model
# ------------------------------------------------------------------------------
import functools
import math
from typing import NamedTuple

import numpy
import sympy

PHASES = 4
NODES  = 3 * PHASES

# Sequence of the wanted tone at the filter inputs: IN_k = WANTED**k.  The
# filter's capacitors run from IN_(k-1) to MID_k and from MID_(k-1) to OUT_k,
# which passes this sequence and notches the other.
WANTED = 1j
IMAGE  = -1j

RESISTORS = tuple(f"R{stage}_{phase}" for stage in (1, 2) for phase in range(PHASES))
CAPACITORS = tuple(f"C{stage}_{phase}" for stage in (1, 2) for phase in range(PHASES))


class Parasitic(NamedTuple):
    """Wiring capacitance to ground of every IN, MID and OUT node (F)."""
    in_f: float
    mid_f: float
    out_f: float

    @property
    def nodes(self):
        return [self.in_f] * PHASES + [self.mid_f] * PHASES + [self.out_f] * PHASES


def node_kinds(parasitic):
    """IN, MID and OUT values of a Parasitic, or of one value for every node."""
    if isinstance(parasitic, Parasitic):
        return parasitic
    return Parasitic(parasitic, parasitic, parasitic)


def node(kind, phase):
    return {"IN": 0, "MID": PHASES, "OUT": 2 * PHASES}[kind] + phase % PHASES


# ==============================================================================
# Nodal equations
# ==============================================================================
@functools.lru_cache(maxsize=None)
def _symbols():
    s = sympy.Symbol("s")
    names = ([f"RS_{k}" for k in range(PHASES)] + list(RESISTORS) + list(CAPACITORS)
             + [f"CP_{k}" for k in range(NODES)] + [f"CL_{k}" for k in range(PHASES)])
    return s, {name: sympy.Symbol(name, positive=True) for name in names}


def elements(symbols):
    """Two-terminal elements (node a, node b or None for ground, admittance)."""
    s, _ = _symbols()
    items = []
    for k in range(PHASES):
        items.append((node("IN", k), None, 1 / symbols[f"RS_{k}"]))
        items.append((node("IN", k), node("MID", k), 1 / symbols[f"R1_{k}"]))
        items.append((node("IN", k - 1), node("MID", k), s * symbols[f"C1_{k}"]))
        items.append((node("MID", k), node("OUT", k), 1 / symbols[f"R2_{k}"]))
        items.append((node("MID", k - 1), node("OUT", k), s * symbols[f"C2_{k}"]))
        items.append((node("OUT", k), None, s * symbols[f"CL_{k}"]))
    for index in range(NODES):
        items.append((index, None, s * symbols[f"CP_{index}"]))
    return items


@functools.lru_cache(maxsize=None)
def admittance_matrix():
    """Symbolic nodal matrix and the Norton source vector for unit source voltages."""
    s, symbols = _symbols()
    matrix = sympy.zeros(NODES, NODES)
    for a, b, admittance in elements(symbols):
        matrix[a, a] += admittance
        if b is not None:
            matrix[b, b] += admittance
            matrix[a, b] -= admittance
            matrix[b, a] -= admittance
    sources = [sympy.Symbol(f"VS_{k}") for k in range(PHASES)]
    vector = sympy.zeros(NODES, 1)
    for k in range(PHASES):
        vector[node("IN", k)] = sources[k] / symbols[f"RS_{k}"]
    return s, symbols, sources, matrix, vector


@functools.lru_cache(maxsize=None)
def _numeric_matrix():
    """Element names, the matrix positions that are not always zero, and their admittances."""
    s, symbols, _, matrix, _ = admittance_matrix()
    entries = [(row, column) for row in range(NODES) for column in range(NODES) if matrix[row, column] != 0]
    arguments = [s] + list(symbols.values())

    # lambdify is handed the numpy module, not its name, because the name makes it
    # run "from numpy import *", which loads numpy's lazy submodules in 0.15 s
    function = sympy.lambdify(arguments, [matrix[entry] for entry in entries], modules=numpy)
    return list(symbols), entries, function


@functools.lru_cache(maxsize=None)
def sequence_transfer():
    """Closed form of OUT_0 / VS_0 for a symmetric filter driven by IN_k = a**k."""
    s = sympy.Symbol("s")
    a, rs, r1, c1, r2, c2, cin, cmid, cout = sympy.symbols("a RS R1 C1 R2 C2 CIN CMID COUT")
    vin, vmid, vout = sympy.symbols("VIN VMID VOUT")
    equations = [
        (vin - 1) / rs + vin * s * cin + (vin - vmid) / r1 + (vin - a * vmid) * s * c1,
        (vmid - vin) / r1 + (vmid - vin / a) * s * c1 + vmid * s * cmid
        + (vmid - vout) / r2 + (vmid - a * vout) * s * c2,
        (vout - vmid) / r2 + (vout - vmid / a) * s * c2 + vout * s * cout,
    ]

    # The system is eliminated in order and left unsimplified, because solve and
    # factor take about half a second on every start.  Shared terms are evaluated
    # once, so a point costs about 20 array operations.
    matrix, vector = sympy.linear_eq_to_matrix(equations, [vin, vmid, vout])
    transfer = matrix.LUsolve(vector)[2]
    return sympy.lambdify([s, a, rs, r1, c1, r2, c2, cin, cmid, cout], transfer, modules=numpy, cse=True)


# ==============================================================================
# Element sets
# ==============================================================================
def network(r1, c1, r2, c2, source, parasitic, load):
    """Element values by name; scalars apply to every phase, sequences give one per phase.

    An array whose last axis holds the phases gives one network per entry of its
    other axes, and the values of that element are then arrays.  The parasitic
    is one value, one per node, or a Parasitic of IN, MID and OUT."""
    def spread(value, count=PHASES):
        values = numpy.asarray(value, dtype=float)
        values = numpy.broadcast_to(values, values.shape[:-1] + (count,))
        return [float(item) if item.ndim == 0 else item for item in numpy.moveaxis(values, -1, 0)]

    values = {}
    for k, value in enumerate(spread(source)):
        values[f"RS_{k}"] = value
    for prefix, value in (("R1", r1), ("C1", c1), ("R2", r2), ("C2", c2)):
        for k, item in enumerate(spread(value)):
            values[f"{prefix}_{k}"] = item
    if isinstance(parasitic, Parasitic):
        parasitic = parasitic.nodes
    for index, value in enumerate(spread(parasitic, NODES)):
        values[f"CP_{index}"] = value
    for k, value in enumerate(spread(load)):
        values[f"CL_{k}"] = value
    return values


def node_voltages(values, frequency_hz, sources):
    """Node voltages for the source voltages of the four phases, or for each row of them.

    Array element values stack the networks, and every network is solved in one call."""
    names, entries, function = _numeric_matrix()
    missing = [name for name in names if name not in values]
    if missing:
        raise KeyError(f"filter element values missing: {', '.join(missing)}")
    s = 2j * math.pi * frequency_hz
    admittances = function(s, *(values[name] for name in names))
    shape = numpy.broadcast_shapes(*(numpy.shape(admittance) for admittance in admittances))
    matrix = numpy.zeros(shape + (NODES, NODES), dtype=complex)
    for (row, column), admittance in zip(entries, admittances):
        matrix[..., row, column] = admittance

    # One column of Norton currents per row of sources
    drives = numpy.atleast_2d(numpy.asarray(sources, dtype=complex))
    vector = numpy.zeros(shape + (NODES, len(drives)), dtype=complex)
    for k in range(PHASES):
        vector[..., node("IN", k), :] = drives[:, k] / numpy.asarray(values[f"RS_{k}"])[..., None]
    voltages = numpy.swapaxes(numpy.linalg.solve(matrix, vector), -1, -2)
    return voltages if numpy.ndim(sources) == 2 else voltages[..., 0, :]


def differential_output(values, frequency_hz, sources):
    voltages = node_voltages(values, frequency_hz, sources)
    return voltages[..., node("OUT", 0)] - voltages[..., node("OUT", 2)]


# ==============================================================================
# Figures
# ==============================================================================
def sequence_gain(values, frequency_hz, sequence):
    """Differential output over the differential source for IN_k driven with sequence**k."""
    sources = [sequence ** k for k in range(PHASES)]
    return differential_output(values, frequency_hz, sources) / (sources[0] - sources[2])


def path_errors(values, frequency_hz, lo_error_deg=0.0):
    """Gain error and phase error (degrees) of the Q path against the I path after the filter."""
    outputs = differential_output(values, frequency_hz, [[1.0, 0.0, -1.0, 0.0], [0.0, 1.0, 0.0, -1.0]])
    ratio = WANTED * outputs[..., 1] / outputs[..., 0]
    return numpy.abs(ratio) - 1.0, -numpy.degrees(numpy.angle(ratio)) + lo_error_deg


def image_rejection_db(values, frequency_hz, lo_error_deg=0.0):
    """Image rejection from the path errors, as Section 6.3 of the plan computes it."""
    from .rejection import image_rejection_db as from_errors
    gain_error, phase_error = path_errors(values, frequency_hz, lo_error_deg)
    rejections = numpy.vectorize(from_errors, otypes=[float])(gain_error, phase_error)
    return float(rejections) if rejections.ndim == 0 else rejections


def gain_db(values, frequency_hz):
    return 20.0 * math.log10(abs(sequence_gain(values, frequency_hz, WANTED)))


def symmetric_gain(frequency_hz, sequence, r1, c1, r2, c2, source, parasitic, load):
    """Closed-form sequence gain, for arrays of any matching shape.

    The parasitic is one value for every node or a Parasitic of IN, MID and OUT."""
    s = 2j * numpy.pi * numpy.asarray(frequency_hz, dtype=float)
    function = sequence_transfer()
    kinds = node_kinds(parasitic)
    return function(s, sequence, source, r1, c1, r2, c2, kinds.in_f, kinds.mid_f, kinds.out_f + load)


def symmetric_rejection_db(frequency_hz, r1, c1, r2, c2, source=1e-3, parasitic=0.0, load=0.0):
    wanted = symmetric_gain(frequency_hz, WANTED, r1, c1, r2, c2, source, parasitic, load)
    image = symmetric_gain(frequency_hz, IMAGE, r1, c1, r2, c2, source, parasitic, load)
    return 20.0 * numpy.log10(numpy.abs(wanted) / numpy.maximum(numpy.abs(image), 1e-300))
