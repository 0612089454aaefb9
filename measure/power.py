import numpy

from .waveform import check_number, check_trace, check_window


def window_mean(t, y, t_start, t_stop):
    t, y = check_trace(t, y)
    t_start, t_stop = check_window(t, t_start, t_stop)
    inside = (t > t_start) & (t < t_stop)
    if numpy.count_nonzero(inside) < 2:
        raise ValueError(f"window {t_start:g}..{t_stop:g} s holds fewer than two samples")
    times = numpy.concatenate(([t_start], t[inside], [t_stop]))
    values = numpy.concatenate(([numpy.interp(t_start, t, y)], y[inside],
                                [numpy.interp(t_stop, t, y)]))
    area = numpy.sum((values[1:] + values[:-1]) * numpy.diff(times)) / 2
    return area / (t_stop - t_start)


def supply_power_mw(t, i_source, vdd, t_start, t_stop):
    vdd = check_number(vdd, "supply voltage", positive=True)
    # ngspice gives a source that delivers power a negative current
    power = -vdd * window_mean(t, i_source, t_start, t_stop) * 1e3
    if power <= 0:
        raise ValueError(
            f"supply delivers {power:.6g} mW; i(vdd) must be the current of the supply source")
    return power
