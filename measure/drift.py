import re

import numpy

SCALARS = ("filter_rz_ohm", "filter_cz_f", "filter_ci_f", "pfd_reset_s")


def _number(values, name):
    value = float(values[name])
    if not numpy.isfinite(value):
        raise ValueError(f"{name} is {value}")
    return value


def _table(values, prefix, count_name, grid_prefix):
    count = int(values[count_name])
    grid = numpy.array([_number(values, f"{grid_prefix}_{k}") for k in range(count)])
    return grid, numpy.array([_number(values, f"{prefix}_{k}") for k in range(count)])


def _compare(fresh_grid, fresh, committed_grid, committed, low, high):
    # the committed table read at the fresh grid points that both cover
    inside = (fresh_grid >= max(committed_grid[0], low) - 1e-9) & (fresh_grid <= min(committed_grid[-1], high) + 1e-9)
    if not numpy.any(inside):
        raise ValueError("the fresh and committed grids share no point")
    reference = numpy.interp(fresh_grid[inside], committed_grid, committed)
    if numpy.any(reference == 0):
        raise ValueError("committed table holds a zero where it is compared")
    share = numpy.abs(fresh[inside] / reference - 1)
    worst = int(numpy.argmax(share))
    return 100 * float(share[worst]), int(numpy.flatnonzero(inside)[worst])


def drift_pct(fresh, committed):
    """Largest relative difference of a fresh parameter set from the committed one, and where."""
    try:
        results = []
        bands = sorted(int(match[1]) for key in committed
                       for match in [re.fullmatch(r"vco_f_(\d+)_0", key)] if match)
        if not bands:
            raise ValueError("committed set has no VCO table")
        for band in bands:
            grid, table = _table(fresh, f"vco_f_{band}", "vco_points", "vco_v")
            old_grid, old = _table(committed, f"vco_f_{band}", "vco_points", "vco_v")
            pct, k = _compare(grid, table, old_grid, old, -numpy.inf, numpy.inf)
            results.append((pct, f"vco_f_{band}_{k}"))
        grid, table = _table(fresh, "vco_itune", "vco_points", "vco_v")
        old_grid, old = _table(committed, "vco_itune", "vco_points", "vco_v")
        pct, k = _compare(grid, table, old_grid, old, -numpy.inf, numpy.inf)
        results.append((pct, f"vco_itune_{k}"))

        # pump ratios inside the committed output range only, since they fall to zero beyond it
        for name in ("pump_up", "pump_dn"):
            grid, table = _table(fresh, name, "pump_points", "pump_v")
            old_grid, old = _table(committed, name, "pump_points", "pump_v")
            pct, k = _compare(grid, table, old_grid, old, _number(committed, "pump_vmin"),
                              _number(committed, "pump_vmax"))
            results.append((pct, f"{name}_{k}"))
        codes = sorted(int(match[1]) for key in committed
                       for match in [re.fullmatch(r"pump_trim_(\d+)", key)] if match)
        for name in [f"pump_trim_{code}" for code in codes] + list(SCALARS):
            old = _number(committed, name)
            if old == 0:
                raise ValueError(f"committed {name} is zero")
            results.append((100 * abs(_number(fresh, name) / old - 1), name))
    except KeyError as error:
        raise ValueError(f"parameter set lacks {error}") from None
    return max(results)
