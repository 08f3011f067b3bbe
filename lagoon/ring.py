# ------------------------------------------------------------------------------
# ring.py    Conversion of the two rings through the filter
# ------------------------------------------------------------------------------
import math

import numpy

from . import polyphase

HARMONICS      = 12
THETA_POINTS   = 720
COUPLING_F     = 100e-12

# Nodes: RFP, RFN, then the filter's IN, MID and OUT of each phase
RF_NODES   = 2
NODE_COUNT = RF_NODES + polyphase.NODES

# Switches of each mixer: (RF node, filter phase, LO phase offset in degrees)
# The I mixer feeds IN0 and IN2; the Q mixer IN1 and IN3, its LO 90 degrees late.
RING = ((0, 0, 0.0), (1, 2, 0.0), (0, 2, 180.0), (1, 0, 180.0))


def rf_node(name):
    return {"RFP": 0, "RFN": 1}[name]


def filter_node(kind, phase):
    return RF_NODES + polyphase.node(kind, phase)


def switches(swapped):
    """(RF node, filter node, LO phase) of all eight switches."""
    items = []
    for mixer, lo_offset in ((0, 0.0), (1, 90.0)):
        for rf, phase, lo_phase in RING:
            if mixer == 1:
                phase = {0: 3, 2: 1}[phase] if swapped else {0: 1, 2: 3}[phase]
            items.append((rf, filter_node("IN", phase), lo_phase + lo_offset))
    return items


def conductance_series(conductance, lo_phase_deg, harmonics):
    """Fourier coefficients G_n, n = -2H..2H, of g(theta - phase) sampled over one LO period."""
    theta = numpy.linspace(0.0, 2.0 * math.pi, len(conductance), endpoint=False)
    shift = math.radians(lo_phase_deg)
    orders = numpy.arange(-2 * harmonics, 2 * harmonics + 1)
    return {int(n): complex(numpy.mean(conductance * numpy.exp(-1j * n * (theta + shift)))) for n in orders}


def response(values, conductance, offset_hz, lo_hz, swapped, source_ohm, return_ohm, load_f,
             load_ohm=None, harmonics=HARMONICS):
    """Differential IF at offset_hz for a unit differential RF tone at offset_hz + lo_hz.

    values are the filter's element values (polyphase.network names) without its
    source; conductance is one switch's g over an LO period starting at the LOIP peak."""
    count = 2 * harmonics + 1
    size = NODE_COUNT * count
    matrix = numpy.zeros((size, size), dtype=complex)
    vector = numpy.zeros(size, dtype=complex)

    def index(node, harmonic):
        return node * count + harmonic + harmonics

    def stamp(a, b, admittance, harmonic):
        i = index(a, harmonic)
        matrix[i, i] += admittance
        if b is not None:
            j = index(b, harmonic)
            matrix[j, j] += admittance
            matrix[i, j] -= admittance
            matrix[j, i] -= admittance

    # Linear elements at each harmonic
    for harmonic in range(-harmonics, harmonics + 1):
        s = 2j * math.pi * (offset_hz + harmonic * lo_hz)
        for node in range(RF_NODES):
            series = source_ohm / 2.0 + 1.0 / (s * COUPLING_F) if s != 0 else 1e30
            stamp(node, None, 1.0 / series, harmonic)
            stamp(node, None, 1.0 / return_ohm, harmonic)
        for k in range(polyphase.PHASES):
            stamp(filter_node("IN", k), filter_node("MID", k), 1.0 / values[f"R1_{k}"], harmonic)
            stamp(filter_node("IN", k - 1), filter_node("MID", k), s * values[f"C1_{k}"], harmonic)
            stamp(filter_node("MID", k), filter_node("OUT", k), 1.0 / values[f"R2_{k}"], harmonic)
            stamp(filter_node("MID", k - 1), filter_node("OUT", k), s * values[f"C2_{k}"], harmonic)
            stamp(filter_node("OUT", k), None, s * load_f, harmonic)
            if load_ohm is not None:
                stamp(filter_node("OUT", k), None, 1.0 / load_ohm, harmonic)
        for node in range(polyphase.NODES):
            stamp(RF_NODES + node, None, s * values[f"CP_{node}"], harmonic)

    # Switches mix harmonic n into harmonic m through G_(m - n)
    for rf, node, lo_phase in switches(swapped):
        series = conductance_series(conductance, lo_phase, harmonics)
        for m in range(-harmonics, harmonics + 1):
            for n in range(-harmonics, harmonics + 1):
                g = series[m - n]
                for a, b, sign in ((rf, rf, 1), (rf, node, -1), (node, node, 1), (node, rf, -1)):
                    matrix[index(a, m), index(b, n)] += sign * g

    # Norton source of the RF tone, +1/2 and -1/2 behind each half of the source
    s = 2j * math.pi * (offset_hz + lo_hz)
    series = source_ohm / 2.0 + 1.0 / (s * COUPLING_F)
    vector[index(0, 1)] = 0.5 / series
    vector[index(1, 1)] = -0.5 / series
    voltages = numpy.linalg.solve(matrix, vector)
    return voltages[index(filter_node("OUT", 0), 0)] - voltages[index(filter_node("OUT", 2), 0)]


def conversion(values, conductance, if_hz, lo_hz, lo_side, swapped, source_ohm, return_ohm, load_f):
    """cg_db and irr_db of the rings and filter, from the RF tone and the image tone."""
    # Low-side LO: RF at LO + IF, image at LO - IF; high-side: the other way round
    rf_offset = if_hz if lo_side == "low" else -if_hz
    wanted = response(values, conductance, rf_offset, lo_hz, swapped, source_ohm, return_ohm, load_f)
    image = response(values, conductance, -rf_offset, lo_hz, swapped, source_ohm, return_ohm, load_f)
    return 20.0 * math.log10(2.0 * abs(wanted)), 20.0 * math.log10(abs(wanted) / abs(image))
