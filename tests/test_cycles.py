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


def test_a_delay_of_one_input_period_keeps_the_count():
    # fb's delay within 0.3 ps of one ring period, and 5.6 ps longer on the first edge
    delay = 1 / 2.4e9 - 0.3e-12
    fb = RING[3::8] + delay
    fb[0] += 5.6e-12
    assert cycles_between(RING, fb) == [8] * 12
    fb[0] -= 11.2e-12
    assert cycles_between(RING, fb) == [8] * 12


def test_unequal_ratios_in_both_orders():
    fb = numpy.concatenate([RING[3:40:12], RING[47::8]]) + 0.2e-9
    assert cycles_between(RING, fb) == [12, 12, 12] + [8] * 7
    fb = numpy.concatenate([RING[3:40:8], RING[47::12]]) + 0.2e-9
    assert cycles_between(RING, fb) == [8] * 4 + [12] * 5


def test_too_few_input_edges_fail():
    with pytest.raises(ValueError, match="fewer than two input edges"):
        cycles_between(RING[:10], [5e-9, 40e-9])


def test_too_few_output_edges_give_no_count():
    assert cycles_between(RING, RING[5:6]) == []
    assert cycles_between(RING, []) == []


def test_cycles_reject_garbled_edges():
    with pytest.raises(ValueError, match="not strictly increasing"):
        cycles_between(RING[::-1], RING[::16])
    with pytest.raises(ValueError, match="finite"):
        cycles_between(RING, [1e-9, numpy.nan])
