import numpy as np
import pytest

from benches import loop_transfer


def test_schedule_leaves_room_for_each_conversion_and_re_arm():
    step, lap, dco_hz = 3.7e-12, 72e-12, 6e9
    edges, highs, stop = loop_transfer.schedule(loop_transfer.OFFSETS, step, lap, dco_hz)
    assert len(edges) == len(loop_transfer.OFFSETS)
    cycles = np.diff(np.append(edges, stop)) * dco_hz
    assert cycles == pytest.approx(np.round(cycles))
    for offset, high, length in zip(loop_transfer.OFFSETS, highs, cycles / dco_hz):
        assert high >= (1.5 + abs(offset)) * lap
        assert length > high + loop_transfer.REARM_MARGIN + 10 * step


def test_reference_edges_sit_their_offset_before_the_q1_edges():
    step, lap, dco_hz, skew = 4e-12, 90e-12, 6e9, 3e-12
    offsets = (0.0, 2.0, -1.5)
    reference, divider, edges, _ = loop_transfer.sources(offsets, step, lap, dco_hz, 0.7, skew)
    points = np.array(reference.split(), dtype=float).reshape(-1, 2)
    rises = [points[index, 0] + loop_transfer.REFERENCE_EDGE / 2 for index in range(3, len(points), 4)]
    assert np.array(rises) == pytest.approx(np.array(edges) - np.array(offsets) * step + skew, abs=1e-15)
    steps = np.array(divider.split(), dtype=float).reshape(-1, 2)
    assert steps[1::4, 0] + loop_transfer.DIVIDER_EDGE / 2 == pytest.approx(np.array(edges) - 0.5 / dco_hz, abs=1e-15)
