import numpy
import pytest

from measure.delay import chain_delay

RING = 1e-9 + numpy.arange(80) / 1.2e9


def divider(ring, ratio, delay, start=0):
    return ring[start::ratio] + delay


def test_delay_through_a_chain_of_dividers():
    half = divider(RING, 2, 90e-12)
    fb = divider(half, 8, 310e-12)
    assert chain_delay([RING, half, fb]) == pytest.approx(400e-12)
    assert chain_delay([RING, half, fb], first=1) == pytest.approx(400e-12)


def test_delay_longer_than_a_ring_period_is_traced_through_the_stages():
    # 1.1 ns from ring to fb is more than the 0.83 ns period, which a direct look-back would miss
    half = divider(RING, 2, 150e-12)
    fb = divider(half, 8, 950e-12)
    assert chain_delay([RING, half, fb]) == pytest.approx(1.1e-9)
    assert chain_delay([RING, fb]) == pytest.approx(1.1e-9 - 1 / 1.2e9)


def test_swapped_stages_give_another_answer():
    half = divider(RING, 2, 90e-12)
    fb = divider(half, 8, 310e-12)
    with pytest.raises(ValueError, match="no stage 0 edge"):
        chain_delay([half, RING, fb])
    assert chain_delay([RING, fb, half[8:]]) != pytest.approx(400e-12)


def test_chain_rejects_bad_input():
    half = divider(RING, 2, 90e-12)
    with pytest.raises(ValueError, match="source and an output"):
        chain_delay([RING])
    with pytest.raises(ValueError, match="no stage 0 edge"):
        chain_delay([RING[10:], half])
    with pytest.raises(ValueError, match="not strictly increasing"):
        chain_delay([RING[::-1], half])
    with pytest.raises(ValueError, match="stage 1: no edges"):
        chain_delay([RING, []])
    with pytest.raises(ValueError, match="no output edge"):
        chain_delay([RING, half[:1]], first=1)


def test_chain_rejects_a_garbled_edge():
    half = divider(RING, 2, 90e-12)
    with pytest.raises(ValueError, match="stage 0: non-finite"):
        chain_delay([numpy.where(RING > 20e-9, numpy.nan, RING), half])
    with pytest.raises(ValueError, match="stage 1: no edges"):
        chain_delay([RING, numpy.zeros((0, 2))])
