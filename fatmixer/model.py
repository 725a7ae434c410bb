"""Behavioural model of fatmixer: conversion gain, IIP3, DSB noise figure and LO feedthrough.

Every parameter is a figure of a block run at one corner (benches/model.py). Amplitudes are peak
values, currents differential (the IFIP side less the IFIN side), and phasors complex.
"""

import cmath
import dataclasses
import math

import numpy as np

BOLTZMANN = 1.380649e-23
T0 = 290.0
SOURCE_OHMS = 50.0


def db20(ratio):
    return 20.0 * math.log10(abs(ratio))


def db10(ratio):
    return 10.0 * math.log10(ratio)


# conversion gain

def conversion_gain(gm, z_load, a_buf, k_sw):
    """IF pin voltage over RF pin voltage: (2/pi) Gm |Z_L(f_IF)| A_buf(f_IF) k_sw.

    gm is the differential drain current per RF pin volt with the quad held switched, z_load the
    impedance of one IF node and a_buf the follower's differential gain, both at f_IF.
    """
    return (2.0 / math.pi) * abs(gm) * abs(z_load) * abs(a_buf) * k_sw


def fundamental(steering, phases):
    """Sine amplitude of the fundamental of a periodic steering record over equally spaced phases."""
    steering = np.asarray(steering, dtype=float)
    return 2.0 * float(np.mean(steering * np.sin(phases)))


def switching_factor(drive, steering, amplitude, points=720):
    """k_sw: the fundamental of the quad's steering under a sine LO over that of an ideal square wave.

    steering(drive) is the share of a current imbalance that reaches the IF as a differential
    current, against the differential gate drive; the LO is a sine of the given peak amplitude at
    the gates. The steering at the LO's peak is the held state of the Gm run, so it is the unit.
    """
    drive = np.asarray(drive, dtype=float)
    steering = np.asarray(steering, dtype=float)
    if drive.ndim != 1 or steering.shape != drive.shape or drive.size < 3:
        raise ValueError("steering must be a 1-D record of equal length to its drive")
    if not (drive[0] <= -amplitude and amplitude <= drive[-1]):
        raise ValueError(f"the steering record ({drive[0]:g} to {drive[-1]:g} V) does not span the LO's "
                         f"peak of {amplitude:g} V")
    phases = 2.0 * math.pi * (np.arange(points) + 0.5) / points
    held = float(np.interp(amplitude, drive, steering))
    if held <= 0.0:
        raise ValueError("the steering at the LO's peak is not positive")
    waveform = np.interp(amplitude * np.sin(phases), drive, steering)
    return fundamental(waveform, phases) / (4.0 / math.pi) / held


def switching_from_record(if_out, drain_current, z_load, a_buf):
    """k_sw of a quad run: its IF output over that of ideal commutation of the same drain current."""
    ideal = (2.0 / math.pi) * abs(drain_current) * abs(z_load) * abs(a_buf)
    if ideal == 0.0:
        raise ValueError("the quad run's ideal output is zero")
    return abs(if_out) / ideal


# IIP3

def odd_coefficients(drive, response, span, degree=7):
    """First and third coefficients of a polynomial fitted to a DC transfer within +-span of zero."""
    drive = np.asarray(drive, dtype=float)
    response = np.asarray(response, dtype=float)
    inside = np.abs(drive) <= span * (1.0 + 1e-9)
    if np.count_nonzero(inside) < degree + 2:
        raise ValueError(f"{np.count_nonzero(inside)} points within +-{span:g} are too few for a "
                         f"degree {degree} fit")
    if drive[inside].min() > -0.9 * span or drive[inside].max() < 0.9 * span:
        raise ValueError(f"the record does not reach +-{span:g}")
    scale = span
    coefficients = np.polynomial.polynomial.polyfit(drive[inside] / scale, response[inside], degree)
    return coefficients[1] / scale, coefficients[3] / scale ** 3


def intercept_amplitude(first, third):
    """Input amplitude at which a third-order product would equal the fundamental: sqrt(4/3 |a1/a3|)."""
    if third == 0.0:
        return math.inf
    return math.sqrt(4.0 / 3.0 * abs(first / third))


def cascade_intercept(*amplitudes):
    """Intercept of stages in cascade, each referred to the same input, with products adding in phase."""
    return 1.0 / math.sqrt(sum(1.0 / amplitude ** 2 for amplitude in amplitudes))


def available_dbm(source_amplitude, resistance=SOURCE_OHMS):
    """Available power of a source of this open-circuit peak voltage, in dBm."""
    return db10(source_amplitude ** 2 / (8.0 * resistance) / 1e-3)


def iip3_dbm(gate_first, gate_third, gate_per_pin, load_first, load_third, if_current_per_pin, pin_per_source):
    """IIP3 referred to available power, from the transconductor and the load in cascade.

    gate_first and gate_third are the pair's coefficients (drain current against gate voltage),
    gate_per_pin the RF pin's transfer to the pair's gates, load_first and load_third those of the
    IF pins' voltage against the IF current, if_current_per_pin the IF current per RF pin volt,
    and pin_per_source the RF pin over the source's open-circuit voltage.
    """
    transconductor = intercept_amplitude(gate_first, gate_third) / abs(gate_per_pin)
    load = intercept_amplitude(load_first, load_third) / abs(if_current_per_pin)
    pin = cascade_intercept(transconductor, load)
    return available_dbm(pin / abs(pin_per_source))


# noise

HARMONIC_BANDS = 1.0 + 1.0 / 9.0 + 1.0 / 25.0


def noise_figure_dsb(rf_current_psd, source_current_psd, temperature, if_voltage_psd, conversion):
    """DSB noise figure, an estimate from .noise runs, scaled for switching.

    rf_current_psd is the differential drain current noise at f_RF with the quad held switched,
    the source's share (source_current_psd, at the simulation's temperature) included. The quad
    moves it to the IF from the RF and image bands, each with the signal's conversion (V per A of
    drain current), and from the third and fifth harmonic bands, taken as white, with a ninth and a
    twenty-fifth of it. if_voltage_psd is the noise that the loads, the followers and the switches
    put at the IF pins over an LO cycle. The source is counted at 290 K, in the two signal bands.
    """
    source_t0 = source_current_psd * T0 / temperature
    signal_bands = 2.0 * conversion ** 2
    added = signal_bands * HARMONIC_BANDS * (rf_current_psd - source_current_psd) + if_voltage_psd
    return db10(HARMONIC_BANDS + added / (signal_bands * source_t0))


def cycle_average(drive, values, amplitude, points=720):
    """Mean over an LO cycle of a figure taken at static gate drives, for a sine of this peak.

    The figure is even in the drive, so a record from zero up to the peak serves.
    """
    drive = np.asarray(drive, dtype=float)
    values = np.asarray(values, dtype=float)
    if drive.ndim != 1 or values.shape != drive.shape or drive.size < 2:
        raise ValueError("the record must be 1-D, of equal lengths, with at least two points")
    if drive[0] > 0.0 or drive[-1] < amplitude * (1.0 - 1e-4):
        raise ValueError(f"the record ({drive[0]:g} to {drive[-1]:g} V) does not span 0 to {amplitude:g} V")
    phases = 2.0 * math.pi * (np.arange(points) + 0.5) / points
    return float(np.mean(np.interp(np.abs(amplitude * np.sin(phases)), drive, values)))


def switching_noise(drive, pin_psd, steering, drain_psd, node_to_pins, amplitude):
    """IF pin noise of the loads, followers and switches over an LO cycle.

    pin_psd holds the IF pins' noise with the gates held at each static drive. The pair's own
    noise near f_IF passes a held quad with the steering's square, but an LO moves it away from
    the IF, so that share (drain_psd through node_to_pins) is taken out before averaging.
    """
    pin_psd = np.asarray(pin_psd, dtype=float)
    steering = np.asarray(steering, dtype=float)
    own = pin_psd - steering ** 2 * drain_psd * abs(node_to_pins) ** 2
    return cycle_average(drive, own, amplitude)


def thermal_current_psd(resistance, temperature, transfer):
    """Output current noise of a resistor at its temperature, through a transfer in A per V."""
    return 4.0 * BOLTZMANN * temperature * resistance * abs(transfer) ** 2


# feedthrough

@dataclasses.dataclass(frozen=True)
class Terms:
    """The feedthrough terms at one supply and temperature, each as IF over LO at the pins.

    switched is the switched-imbalance term per volt of pair offset (the quad's transfer of a
    current imbalance, times the pair's gm), gate_drain the term per farad of gate-drain asymmetry
    between a switch pair, and cross_path the trim networks' term at each signed code, from a
    circuit without mismatch.
    """

    switched: complex
    gate_drain: complex
    cross_path: dict


def feedthrough(code, offset, asymmetry, terms):
    """IF over LO at the pins: the phasor sum of the three terms at a signed code."""
    return offset * terms.switched + asymmetry * terms.gate_drain + terms.cross_path[code]


def decompose(residue, switched, gate_drain):
    """The pair offset (V) and gate-drain asymmetry (F) whose terms sum to a code-zero residue.

    The two terms are about a quarter turn apart, so any residue is one real sum of them.
    """
    matrix = np.array([[switched.real, gate_drain.real], [switched.imag, gate_drain.imag]])
    if abs(np.linalg.det(matrix)) < 1e-12 * abs(switched) * abs(gate_drain):
        raise ValueError("the switched and gate-drain terms are parallel, so a residue cannot be split")
    offset, asymmetry = np.linalg.solve(matrix, [residue.real, residue.imag])
    return float(offset), float(asymmetry)


def held_value(zero, trimmed, code, trim_point, point):
    """A sample's value at another supply and temperature with its code held.

    zero and trimmed are the sample's values at code zero and at the held code at the trim point.
    The residue is split into its switched and gate-drain parts, each carried by its own term, and
    the injection (their difference) by the cross path's ratio. Returns the held value and the
    residue at code zero at the point.
    """
    offset, asymmetry = decompose(zero - trim_point.cross_path[0], trim_point.switched, trim_point.gate_drain)
    residue = offset * point.switched + asymmetry * point.gate_drain + point.cross_path[0]
    injection = trim_point.cross_path[code] - trim_point.cross_path[0]
    if injection == 0:
        return residue, residue
    ratio = (point.cross_path[code] - point.cross_path[0]) / injection
    return residue + (trimmed - zero) * ratio, residue


def drift(trim_point, point, code):
    """Ratios at a point to the trim point of a switched residue and of the injection at a code."""
    residue = point.switched / trim_point.switched
    injection = ((point.cross_path[code] - point.cross_path[0])
                 / (trim_point.cross_path[code] - trim_point.cross_path[0]))
    return residue, injection


def phase_deg(value):
    return math.degrees(cmath.phase(value))


# per-sample feedthrough

@dataclasses.dataclass(frozen=True)
class SampleTerms:
    """The per-sample model's terms at one corner, from block runs of the mismatch-free circuit.

    base is the feedthrough at code zero without mismatch; sensitivities maps each term to its
    phasor per unit of draw (V of threshold, ohm of resistance) and the devices it applies to, each
    with a weight; crossed maps each quad gate resistor to its device, its own phasor per ohm and
    its phasor per ohm and per volt of the pair's offset, because the commutation's timing that it
    sets acts on the pair's imbalance; pair names the two pair transistors, whose offset is half
    the first's threshold less the second's; along and across carry a differential current D at
    the IF nodes, per volt of LO, into the feedthrough as along Re(D) + across Im(D);
    nominal_injection is the T networks' current at code zero without mismatch.
    """

    base: complex
    sensitivities: dict
    along: complex
    across: complex
    nominal_injection: complex
    crossed: dict = dataclasses.field(default_factory=dict)
    pair: tuple = ()


def injection_term(current, terms):
    """Feedthrough of a change of the T networks' differential current (A per V of LO)."""
    change = current - terms.nominal_injection
    return terms.along * change.real + terms.across * change.imag


def device_terms(deltas, terms):
    """Each sensitivity term's phasor for a sample's draw: {term: phasor}.

    deltas maps each drawn device to its value less the mismatch-free one.
    """
    found = {}
    for name, (sensitivity, applies) in terms.sensitivities.items():
        amount = 0.0
        for device, weight in applies:
            if device not in deltas:
                raise ValueError(f"the draw has no value for {device}, which term {name} applies to")
            amount += weight * deltas[device]
        found[name] = sensitivity * amount
    if terms.crossed:
        if len(terms.pair) != 2 or any(device not in deltas for device in terms.pair):
            raise ValueError("the crossed terms need the draw of both pair transistors")
        offset = (deltas[terms.pair[0]] - deltas[terms.pair[1]]) / 2
        for name, (device, own, crossed) in terms.crossed.items():
            if device not in deltas:
                raise ValueError(f"the draw has no value for {device}, which term {name} applies to")
            found[name] = (own + crossed * offset) * deltas[device]
    return found


def sample_feedthrough(code, deltas, injections, terms):
    """A sample's feedthrough at a signed code: the phasor sum of the mismatch-free value, each device
    term and the T networks' injection with the sample's own network values."""
    if code not in injections:
        raise ValueError(f"no injection at code {code}")
    return terms.base + sum(device_terms(deltas, terms).values()) + injection_term(injections[code], terms)
