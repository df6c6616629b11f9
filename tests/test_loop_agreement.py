import numpy as np
import pytest

from benches import loop


def test_start_offset_from_the_uncorrected_cycles():
    # a DCO 1 MHz fast at 6 GHz brings the divider edge 24/6.001e9 - 4 ns earlier each cycle
    frequency = 6.001e9
    drift = loop.N / frequency - loop.REFERENCE_PERIOD
    errors = 20e-12 + drift * np.arange(10)
    errors[loop.LATENCY + 1:] = 0.0
    assert loop.start_offset(errors) == pytest.approx(1e6, rel=1e-6)
