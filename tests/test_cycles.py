import numpy
import pytest

from measure.counts import cycles_between

RING = 1e-9 + numpy.arange(100) / 2.4e9


def test_counts_of_a_divider_by_16_and_by_10():
    assert cycles_between(RING, RING[3::16] + 0.4e-9) == [16] * 6
    assert cycles_between(RING, RING[3::10] + 0.4e-9) == [10] * 9


def test_a_dropped_edge_shows():
    fb = numpy.delete(RING[3::8] + 0.3e-9, 4)
    assert cycles_between(RING, fb) == [8, 8, 8, 16] + [8] * 7


def test_too_few_output_edges_give_no_count():
    assert cycles_between(RING, RING[5:6]) == []
    assert cycles_between(RING, []) == []


def test_cycles_reject_garbled_edges():
    with pytest.raises(ValueError, match="not strictly increasing"):
        cycles_between(RING[::-1], RING[::16])
    with pytest.raises(ValueError, match="finite"):
        cycles_between(RING, [1e-9, numpy.nan])
