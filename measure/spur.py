import math

import numpy

from .waveform import check_number, check_trace, check_window


def tone_amplitude(t, v, frequency, t_start, t_stop):
    t, v = check_trace(t, v)
    frequency = check_number(frequency, "frequency", positive=True)
    t_start, t_stop = check_window(t, t_start, t_stop)
    period = 1 / frequency
    periods = math.floor((t_stop - t_start) * frequency * (1 + 1e-12))
    if periods < 1:
        raise ValueError(f"window of {t_stop - t_start:.6g} s holds no whole period of the tone")
    t_stop = min(t_start + periods * period, t_stop)

    # linear interpolation of a coarse grid would shrink the tone
    first = numpy.searchsorted(t, t_start, side="right") - 1
    last = numpy.searchsorted(t, t_stop, side="left")
    largest = numpy.max(numpy.diff(t[first:last + 1]))
    if largest > period / 16:
        raise ValueError(
            f"time step of {largest:.6g} s is too coarse for a tone of period {period:.6g} s")

    # resample well above the trace's own density to avoid aliasing its faster ripple
    density = (last - first) / periods
    per_period = max(64, 2 ** math.ceil(math.log2(2 * density)))
    samples = periods * per_period
    uniform = t_start + numpy.arange(samples) * (t_stop - t_start) / samples
    values = numpy.interp(uniform, t, v)
    values -= values.mean()
    phasor = numpy.sum(values * numpy.exp(-2j * numpy.pi * numpy.arange(samples) / per_period))
    return 2 * abs(phasor) / samples


def reference_spur_dbc(amplitude_v, kv_hz_per_v, f_ref_hz):
    amplitude_v = check_number(amplitude_v, "spur amplitude", positive=True)
    kv_hz_per_v = check_number(kv_hz_per_v, "oscillator gain", positive=True)
    f_ref_hz = check_number(f_ref_hz, "reference frequency", positive=True)
    return 20 * math.log10(kv_hz_per_v * amplitude_v / (2 * f_ref_hz))
