#!/usr/bin/env python3
"""Model parameter fits."""
import math
import re

import numpy
import scipy.interpolate
import scipy.optimize

import gain
import ngdata
import settle
from ngdata import DataError


UNITS_BANK = 8
FIT_LOW_HZ = 100.0
FIT_HIGH_UGF = 2.0
FIT_RMS_LIMIT = 0.1
SWING_GAIN_SHARE = 0.1
SLEW_LOW = 0.2
SLEW_HIGH = 0.8
BAND_HZ = (100.0, 1e6)


def complex_at(frequency, values, at_hz, path="input"):
    """Complex value at at_hz, interpolated on log frequency."""
    if not frequency[0] <= at_hz <= frequency[-1]:
        raise DataError(
            f"{path}: {at_hz:g} Hz is outside the sweep {frequency[0]:g} .. {frequency[-1]:g} Hz"
        )
    x = numpy.log10(frequency)
    real = numpy.interp(math.log10(at_hz), x, values.real)
    imaginary = numpy.interp(math.log10(at_hz), x, values.imag)
    return complex(real, imaginary)


# OTA open loop

def two_pole(frequency, a0, f1, f2):
    s = 1j * frequency
    return a0 / ((1 + s / f1) * (1 + s / f2))


def unity_gain_hz(frequency, response, path="input"):
    magnitude = numpy.abs(response)
    below = numpy.flatnonzero(magnitude < 1.0)
    if len(below) == 0 or below[0] == 0:
        raise DataError(f"{path}: open-loop gain never crosses 1 from above in the sweep")
    index = below[0]
    x = numpy.log10(frequency[index - 1:index + 1])
    y = numpy.log10(magnitude[index - 1:index + 1])
    return 10 ** (x[0] + (0 - y[0]) * (x[1] - x[0]) / (y[1] - y[0]))


def fit_two_pole(frequency, response, path="input"):
    """a0, gbw (Hz), f2 (Hz) of A(f) = a0 / ((1 + jf/f1)(1 + jf/f2)), gbw = a0 f1,
    fitted from FIT_LOW_HZ to FIT_HIGH_UGF times the unity-gain frequency."""
    if numpy.any(response == 0):
        raise DataError(f"{path}: zero open-loop gain in the sweep")
    if frequency[0] > FIT_LOW_HZ:
        raise DataError(f"{path}: sweep starts at {frequency[0]:g} Hz, above {FIT_LOW_HZ:g} Hz")

    # the input pair must not be crossed
    low = complex_at(frequency, response, FIT_LOW_HZ, path)
    if abs(math.degrees(math.atan2(low.imag, low.real))) > 30:
        raise DataError(
            f"{path}: open-loop phase at {FIT_LOW_HZ:g} Hz is "
            f"{math.degrees(math.atan2(low.imag, low.real)):+.1f} deg; expected near 0 (inverted?)"
        )
    ugf = unity_gain_hz(frequency, response, path)
    inside = (frequency >= FIT_LOW_HZ) & (frequency <= FIT_HIGH_UGF * ugf)
    if numpy.count_nonzero(inside) < 10:
        raise DataError(f"{path}: fewer than 10 points from {FIT_LOW_HZ:g} Hz to {FIT_HIGH_UGF:g} x ugf")
    f = frequency[inside]
    data = response[inside]
    phase = numpy.unwrap(numpy.angle(data))

    # first guess: a0 at the low end, f1 from the product with ugf, f2 at ugf
    a0_guess = abs(low)
    start = numpy.log([a0_guess, ugf / a0_guess, ugf])

    def residual(parameters):
        a0, f1, f2 = numpy.exp(parameters)
        model = two_pole(f, a0, f1, f2)
        model_phase = -numpy.arctan(f / f1) - numpy.arctan(f / f2)
        return numpy.concatenate([numpy.log(numpy.abs(model) / numpy.abs(data)), model_phase - phase])

    solution = scipy.optimize.least_squares(residual, start, method="lm", xtol=1e-12, ftol=1e-12)
    rms = math.sqrt(numpy.mean(solution.fun**2))
    if not solution.success or rms > FIT_RMS_LIMIT:
        raise DataError(f"{path}: no two-pole fit (rms log error {rms:.3g}, limit {FIT_RMS_LIMIT:g})")
    a0, f1, f2 = numpy.exp(solution.x)
    if f2 < f1:
        f1, f2 = f2, f1
    return float(a0), float(a0 * f1), float(f2), ugf, rms


def gate_capacitance(frequency, current, voltage, at_hz, path="input"):
    """Capacitance of a driven node from its AC current and voltage."""
    admittance = complex_at(frequency, current / voltage, at_hz, path)
    capacitance = admittance.imag / (2 * math.pi * at_hz)
    if not capacitance > 0:
        raise DataError(f"{path}: node capacitance {capacitance:.3g} F at {at_hz:g} Hz is not positive")
    return capacitance


def swing_limits(vid, outp, outn, path="input"):
    """Output levels where the differential gain falls to SWING_GAIN_SHARE of its peak:
    (highest, lowest), each the mean of the two sides."""
    if len(vid) < 5 or numpy.any(numpy.diff(vid) <= 0):
        raise DataError(f"{path}: the input sweep must rise strictly over at least 5 points")
    slope = numpy.gradient(outp - outn, vid)
    peak = int(numpy.argmax(slope))
    if not slope[peak] > 0:
        raise DataError(f"{path}: the output falls with the input (inverted?)")
    limit = SWING_GAIN_SHARE * slope[peak]
    above = numpy.flatnonzero(slope[peak:] < limit)
    below = numpy.flatnonzero(slope[:peak] < limit)
    if len(above) == 0 or len(below) == 0:
        raise DataError(f"{path}: the gain stays above a tenth of its peak; extend the sweep")
    right = peak + above[0]
    left = below[-1]
    high = (outp[right] + outn[left]) / 2
    low = (outn[right] + outp[left]) / 2
    return float(high), float(low)


# slew

def slew_rate(time, values, path="input"):
    """Mean slope from SLEW_LOW to SLEW_HIGH of a step from the first to the last value."""
    start = values[0]
    step = values[-1] - start
    if abs(step) < 0.1:
        raise DataError(f"{path}: step of {step:.3g} V is too small to measure a slew rate")
    share = (values - start) / step
    times = []
    for level in (SLEW_LOW, SLEW_HIGH):
        index = numpy.flatnonzero(share >= level)
        if len(index) == 0 or index[0] == 0:
            raise DataError(f"{path}: the step never reaches {100 * level:.0f} %")
        i = index[0]
        times.append(time[i - 1] + (level - share[i - 1]) * (time[i] - time[i - 1]) / (share[i] - share[i - 1]))
    if not times[1] > times[0]:
        raise DataError(f"{path}: the 80 % point comes before the 20 % point")
    return (SLEW_HIGH - SLEW_LOW) * abs(step) / (times[1] - times[0])


# leak

LEAK_SWING_V = 0.3
LEAK_GATE_STEP_V = 0.05
STACK_EXPONENT_MAX = 80


def leak_conductance(frequency, current, at_hz=1.0, path="input"):
    """Conductance from o to g: the current out of the held gate side per volt on o."""
    value = complex_at(frequency, current, at_hz, path)
    conductance = -value.real
    if not conductance > 0:
        raise DataError(f"{path}: leak conductance {conductance:.3g} S is not positive (sign?)")
    if abs(value.imag) > 0.1 * abs(value.real):
        raise DataError(f"{path}: leak current is not resistive at {at_hz:g} Hz; lower the frequency")
    return conductance


def stack_current(gate, out, isat_gate, vslope, isat_out, vtrans, slope_gate=0.0, slope_out=0.0,
                  vsat=LEAK_SWING_V):
    """Leak stack current from g to o, gate and out against vcm, as in model/tahr_gain.va:
    t / (1 / (isg (e^w + e^r)) + 1 / (iso (1 + e^(2u)))), u = (g - o) / (2 vtrans),
    t = tanh(u), w = gate / vslope, r = out / vtrans, isg = isat_gate (1 + slope_gate (g - o - vsat)),
    iso = isat_out (1 + slope_out (o - g - vsat))."""
    gate = numpy.asarray(gate, dtype=float)
    out = numpy.asarray(out, dtype=float)
    u = (gate - out) / (2 * vtrans)
    isat_gate = isat_gate * (1 + slope_gate * (gate - out - vsat))
    isat_out = isat_out * (1 + slope_out * (out - gate - vsat))

    # exponents bounded as in the model
    def bounded(x):
        return numpy.exp(numpy.clip(x, -STACK_EXPONENT_MAX, STACK_EXPONENT_MAX))

    gate_terms = bounded(gate / vslope) + bounded(out / vtrans)
    out_terms = 1 + bounded(2 * u)
    return numpy.tanh(u) / (1 / (isat_gate * gate_terms) + 1 / (isat_out * out_terms))


def leak_saturation(vo, imid, ilow, ihigh, vcm, step=LEAK_GATE_STEP_V, swing=LEAK_SWING_V, path="input"):
    """(isat_gate, vslope_gate, isat_out) from the stack currents g to o over the output
    sweep vo, the gates at vcm (imid) and step below (ilow) and above (ihigh):
    isat_gate at o = vcm - swing, isat_out at o = vcm + swing, and the gate-side current's
    rise per e-fold from the two outer gates."""
    if vo[0] > vcm - swing + 1e-9 or vo[-1] < vcm + swing - 1e-9:
        raise DataError(f"{path}: the output sweep does not cover vcm +/- {swing:g} V")
    isat_gate = float(numpy.interp(vcm - swing, vo, imid))
    isat_out = -float(numpy.interp(vcm + swing, vo, imid))
    low = float(numpy.interp(vcm - swing, vo, ilow))
    high = float(numpy.interp(vcm - swing, vo, ihigh))
    for name, value in (("gate-side", isat_gate), ("output-side", isat_out), ("lower gate's", low),
                        ("upper gate's", high)):
        if not value > 0:
            raise DataError(f"{path}: {name} saturation current {value:.3g} A is not positive (sign?)")
    if not low < isat_gate < high:
        raise DataError(f"{path}: the gate-side current does not rise with the gate "
                        f"({low:.3g}, {isat_gate:.3g}, {high:.3g} A)")
    vslope = 2 * step / math.log(high / low)
    return isat_gate, vslope, isat_out


def leak_transition(isat_gate, isat_out, conductance, slope_gate=0.0, slope_out=0.0, vsat=LEAK_SWING_V):
    """Transition voltage that gives the stack its measured slope at zero."""
    isg = isat_gate * (1 - slope_gate * vsat)
    iso = isat_out * (1 - slope_out * vsat)
    return isg * iso / ((isg + iso) * conductance)


LEAK_SLOPE_RANGE = (-0.3, 0.5)


def leak_slopes(vo, imid, vcm, isat_gate, vslope, isat_out, conductance, swing=LEAK_SWING_V, path="input"):
    """(slope_gate, slope_out, vtrans): each saturation current's rise per volt of |g - o|,
    from the stack current with the gate at vcm at o = vcm -/+ swing / 2 against the fitted
    stack there, and the transition voltage that keeps the slope at zero. Three rounds, since
    vtrans and the slopes move each other a little."""
    half = swing / 2
    past = half - swing
    measured = (float(numpy.interp(vcm - half, vo, imid)), float(numpy.interp(vcm + half, vo, imid)))
    slope_gate = slope_out = 0.0
    for _ in range(3):
        vtrans = leak_transition(isat_gate, isat_out, conductance, slope_gate, slope_out, swing)
        model = (float(stack_current(0.0, -half, isat_gate, vslope, isat_out, vtrans, slope_gate, slope_out, swing)),
                 float(stack_current(0.0, half, isat_gate, vslope, isat_out, vtrans, slope_gate, slope_out, swing)))
        # the model's current there scales as 1 + slope past
        slope_gate = (measured[0] / model[0] * (1 + slope_gate * past) - 1) / past
        slope_out = (measured[1] / model[1] * (1 + slope_out * past) - 1) / past
    for name, value in (("gate-side", slope_gate), ("output-side", slope_out)):
        if not LEAK_SLOPE_RANGE[0] < value < LEAK_SLOPE_RANGE[1]:
            raise DataError(f"{path}: {name} saturation slope {value:.3g} per volt, outside {LEAK_SLOPE_RANGE}")
    vtrans = leak_transition(isat_gate, isat_out, conductance, slope_gate, slope_out, swing)
    return slope_gate, slope_out, vtrans


def leak_fit_error(vo, currents, gates, vcm, isat_gate, vslope, isat_out, vtrans, slope_gate=0.0, slope_out=0.0):
    """Largest difference between the stack's fitted and measured currents, over the
    largest measured current, over every gate level."""
    worst = 0.0
    scale = 0.0
    for gate, current in zip(gates, currents):
        error = stack_current(gate - vcm, vo - vcm, isat_gate, vslope, isat_out, vtrans, slope_gate,
                              slope_out) - current
        worst = max(worst, float(numpy.max(numpy.abs(error))))
        scale = max(scale, float(numpy.max(numpy.abs(current))))
    return worst / scale


def gate_current(pin, stack_in, path="input"):
    """DC current out of a held gate: what its source supplies plus what the stack brings in."""
    current = -pin + stack_in
    if abs(current) > 1e-9:
        raise DataError(f"{path}: gate current {current:.3g} A; a nanoampere or more is no leak")
    return current


GATE_SLOPE_MAX_S = 1e-9


def gate_slope(levels, values, path="input", limit=GATE_SLOPE_MAX_S):
    """(value at vcm, rise per volt) of a gate current, or an output level, from two gate
    levels against vcm, one of them vcm."""
    if len(levels) != 2 or len(values) != 2:
        raise DataError(f"{path}: {len(levels)} gate levels; a slope needs two")
    if 0.0 not in [round(level, 9) for level in levels]:
        raise DataError(f"{path}: no gate level at vcm among {', '.join(f'{v:g}' for v in levels)} V")
    if abs(levels[1] - levels[0]) < 1e-3:
        raise DataError(f"{path}: gate levels {levels[0]:g} and {levels[1]:g} V are too close for a slope")
    slope = (values[1] - values[0]) / (levels[1] - levels[0])
    if abs(slope) > limit:
        raise DataError(f"{path}: a slope of {slope:.3g} per volt of gate level, beyond {limit:g}")
    at_vcm = values[0] if round(levels[0], 9) == 0.0 else values[1]
    return at_vcm, slope


# quasi-static gate under a sustained sine

QUASI_STATIC_POINTS = 720
QUASI_STATIC_HARMONICS = range(3, 10, 2)


def quasi_static(amplitude, isat_gate, vslope, isat_out, vtrans, ig, cf, frequency, gig=0.0, vocm=0.0, acm=0.0,
                 slope_gate=0.0, slope_out=0.0):
    """(gate shift against vcm, THD in dBc) of a QFG gate whose opposite output swings
    vcm + vocm + acm shift - amplitude sin(wt), the gate held at vcm + shift by the loop:
    the shift makes the stack's mean current carry the gate's own current ig + gig shift,
    and the stack's harmonics flow through cf into the output. The two sides' even
    harmonics are common mode, so the differential THD counts the odd ones. No THD
    without signal."""
    phase = 2 * math.pi * numpy.arange(QUASI_STATIC_POINTS) / QUASI_STATIC_POINTS
    swing = amplitude * numpy.sin(phase)

    def current(shift):
        return stack_current(shift, vocm + acm * shift - swing, isat_gate, vslope, isat_out, vtrans, slope_gate,
                             slope_out)

    def mean(shift):
        return float(numpy.mean(current(shift))) + ig + gig * shift

    low, high = -amplitude - 10 * vtrans, 10 * vslope
    if mean(low) * mean(high) > 0:
        raise DataError(f"no quasi-static gate level for {ig:.3g} A within {low:.3g} .. {high:.3g} V")
    shift = scipy.optimize.brentq(mean, low, high, xtol=1e-7)
    if amplitude == 0:
        return shift, None
    spectrum = numpy.fft.rfft(current(shift)) * 2 / QUASI_STATIC_POINTS
    # harmonic h of current in the gate: h-th harmonic of output, over h w cf
    power = sum((abs(spectrum[h]) / (2 * math.pi * h * frequency * cf)) ** 2 for h in QUASI_STATIC_HARMONICS)
    if power <= 0:
        return shift, -math.inf
    return shift, 10 * math.log10(power / amplitude**2)


# model against transistors under a sustained sine, from measure/quasistatic.py's tables

AMPLITUDE_COLUMNS = ["offset_mv", "shift_gp_mv", "shift_gn_mv", "thd1k_dbc", "thd100_dbc"]


def read_amplitudes(path):
    """Per-amplitude table of measure/quasistatic.py --write, scale vpp."""
    table = ngdata.read(path, AMPLITUDE_COLUMNS)
    if table.scale_name != "vpp":
        raise DataError(f"{path}: scale is {table.scale_name!r}; expected vpp")
    return table


def amplitude_errors(model, transistors):
    """Largest |model - transistors| over the amplitudes: (offset mV, gate shift mV,
    THD dB, with the amplitude and figure of the THD's)."""
    if model.points != transistors.points or not numpy.allclose(model.scale, transistors.scale, rtol=0,
                                                                atol=1e-9):
        raise DataError(f"{model.path} and {transistors.path} are not on the same amplitudes")

    def worst(names):
        found = (0.0, None, None)
        for name in names:
            difference = model.column(name) - transistors.column(name)
            index = int(numpy.argmax(numpy.abs(difference)))
            if abs(difference[index]) >= abs(found[0]):
                found = (float(difference[index]), float(model.scale[index]), name)
        return found

    offset = worst(["offset_mv"])[0]
    shift = worst(["shift_gp_mv", "shift_gn_mv"])[0]
    distortion, vpp, name = worst(["thd1k_dbc", "thd100_dbc"])
    return offset, shift, distortion, vpp, name


# gate network

def network_capacitances(frequency, top, into_input, into_vcm, into_feedback, code, at_hz=1e5, path="input"):
    """(unit, parasitic) capacitances of one gate node from its self and transfer currents,
    with 1 V on the gate node."""
    omega = 2 * math.pi * at_hz
    values = [complex_at(frequency, column, at_hz, path).imag / omega
              for column in (top, into_input, into_vcm, into_feedback)]
    total, input_part, vcm_part, unit = values
    if not unit > 0:
        raise DataError(f"{path}: feedback unit {unit:.3g} F is not positive")
    units_in = 2**code
    for name, measured, units in (("input", input_part, units_in), ("vcm", vcm_part, UNITS_BANK - units_in)):
        if abs(measured - units * unit) > 0.02 * unit:
            raise DataError(
                f"{path}: {measured / unit:.3f} units on {name} at code {code}, expected {units}"
            )
    parasitic = total - input_part - vcm_part - unit
    if parasitic < 0:
        raise DataError(f"{path}: gate parasitic {parasitic:.3g} F is negative")
    return unit, parasitic


def switch_resistance(frequency, into_input, code, at_hz=1e6, path="input"):
    """On-resistance of a one-unit section: the input branch is a series RC of 2**code
    units, each section's switch sized to its units."""
    value = complex_at(frequency, into_input, at_hz, path)
    if value == 0:
        raise DataError(f"{path}: no input-branch current at {at_hz:g} Hz")
    resistance = (1 / value).real
    if not resistance > 0:
        raise DataError(f"{path}: input-branch resistance {resistance:.3g} ohm is not positive")
    return resistance * 2**code


SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def spice_number(text):
    match = re.fullmatch(r"([+-]?\d+\.?\d*(?:[eE][+-]?\d+)?)([fpnum]?)", text.strip().lower())
    if not match:
        raise DataError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def wire_load(text, subcircuit, net):
    """Sum of the cparasitic values from net to vss inside one subcircuit."""
    inside = False
    total = 0.0
    found = 0
    for line in text.splitlines():
        fields = line.split(";")[0].split()
        if not fields:
            continue
        head = fields[0].lower()
        if head == ".subckt":
            inside = len(fields) > 1 and fields[1] == subcircuit
        elif head == ".ends":
            inside = False
        elif inside and len(fields) >= 5 and fields[3] == "cparasitic" and sorted(fields[1:3]) == sorted([net, "vss"]):
            for field in fields[4:]:
                name, _, value = field.partition("=")
                if name.lower() == "c":
                    total += spice_number(value)
                    found += 1
    if not found:
        raise DataError(f"no cparasitic on {net} in subcircuit {subcircuit}")
    return total


# overload

OVERLOAD_BAND_V = 10e-3
OVERLOAD_TAIL_S = 20e-6
OVERLOAD_STEADY_V = 2e-3
OVERLOAD_BALANCE_V = 0.1


def overload_recovery(time, outp, outn, start, release, path="input", band=OVERLOAD_BAND_V):
    """(recovery time after release, shift of outp - outn) of an overload from start to
    release: the time until both outputs stay within band of their mean over the last
    OVERLOAD_TAIL_S, and that final difference against the one before start."""
    end = time[-1]
    if not (time[0] < start - OVERLOAD_TAIL_S and end > release + 2 * OVERLOAD_TAIL_S):
        raise DataError(f"{path}: the run {time[0]:g} .. {end:g} s does not hold the overload "
                        f"{start:g} .. {release:g} s with room either side")
    before = (settle.tail_mean(time, outp, start - OVERLOAD_TAIL_S, start)
              - settle.tail_mean(time, outn, start - OVERLOAD_TAIL_S, start))
    if abs(before) > OVERLOAD_BALANCE_V:
        raise DataError(f"{path}: the outputs are {1e3 * before:+.0f} mV apart before the overload; "
                        f"no balance to recover to")
    times = []
    for name, values in (("outp", outp), ("outn", outn)):
        _, points = settle.span(time, values, end - OVERLOAD_TAIL_S, end)
        if numpy.max(points) - numpy.min(points) > OVERLOAD_STEADY_V:
            raise DataError(f"{path}: {name} still moves over the last {OVERLOAD_TAIL_S * 1e6:g} us")
        final = settle.tail_mean(time, values, end - OVERLOAD_TAIL_S, end)
        recovery = settle.settling_time(time, values, final, release, band)
        if recovery is None:
            raise DataError(f"{path}: {name} never settles after the overload")
        times.append(recovery)
    after = (settle.tail_mean(time, outp, end - OVERLOAD_TAIL_S, end)
             - settle.tail_mean(time, outn, end - OVERLOAD_TAIL_S, end))
    return max(times), after - before


# comparison

def magnitude_error(model_table, transistor_table, out_name="out", in_name="in", band=BAND_HZ):
    """Largest |dB(model) - dB(transistors)| within the band, and its frequency."""
    model = gain.transfer(model_table, out_name, in_name)
    transistors = gain.transfer(transistor_table, out_name, in_name)
    if model_table.points != transistor_table.points or not numpy.allclose(
        model_table.scale, transistor_table.scale, rtol=1e-9, atol=0
    ):
        raise DataError(
            f"{model_table.path} and {transistor_table.path} are not on the same frequency points"
        )
    frequency = model_table.scale
    if frequency[0] > band[0] or frequency[-1] < band[1]:
        raise DataError(f"{model_table.path}: the sweep does not cover {band[0]:g} .. {band[1]:g} Hz")
    inside = (frequency >= band[0] * (1 - 1e-9)) & (frequency <= band[1] * (1 + 1e-9))
    if numpy.any(model[inside] == 0) or numpy.any(transistors[inside] == 0):
        raise DataError(f"{model_table.path}: zero magnitude in the band")
    difference = 20 * numpy.log10(numpy.abs(model[inside]) / numpy.abs(transistors[inside]))
    worst = int(numpy.argmax(numpy.abs(difference)))
    return float(abs(difference[worst])), float(frequency[inside][worst]), float(difference[worst])


def read_ac(path, names):
    table = ngdata.read(path, names)
    ngdata.require_scale(table, "frequency")
    for name in names:
        if not numpy.iscomplexobj(table.column(name)):
            raise DataError(f"{path}: column {name!r} is real; expected complex from .ac")
    return table


def read_tran(path, names):
    table = ngdata.read(path, names)
    ngdata.require_scale(table, "time")
    return table


def read_sweep(path, names):
    table = ngdata.read(path, names)
    if table.scale_name == "frequency" or table.scale_name == "time":
        raise DataError(f"{path}: scale is {table.scale_name!r}; expected a DC sweep")
    if numpy.any(numpy.diff(table.scale) <= 0):
        raise DataError(f"{path}: sweep does not rise strictly")
    return table
