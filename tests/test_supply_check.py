import math

import numpy as np
import pytest

from support import ROOT, load_script

study = load_script(ROOT / "blocks" / "bandgap" / "studies" / "supply_check.py")


@pytest.mark.parametrize("phase", [0.0, 1.0, 2.5])
def test_sine_amplitude_beside_an_offset_and_a_drift(phase):
    times = np.linspace(0, 10e-6, 2001)
    values = 1.2 + 3e-3 * np.sin(2 * math.pi * 1e6 * times + phase) + 50 * times
    assert study.amplitude(times, values, 1e6) == pytest.approx(3e-3, rel=1e-6)


def test_sine_amplitude_sees_only_its_own_frequency():
    times = np.linspace(0, 10e-6, 2001)
    values = 2e-3 * np.sin(2 * math.pi * 1e6 * times) + 5e-3 * np.sin(2 * math.pi * 3e6 * times)
    # The drift term takes up a little of the other tone
    assert study.amplitude(times, values, 1e6) == pytest.approx(2e-3, rel=1e-2)


@pytest.mark.parametrize("times, values, frequency", [
    (np.linspace(0, 1e-6, 100), np.append(np.zeros(99), np.nan), 5e6),
    (np.linspace(0, 1e-6, 100), np.zeros(99), 5e6),
    (np.linspace(0, 1e-6, 100), np.zeros(100), 0.5e6),
    (np.linspace(0, 1e-6, 4), np.zeros(4), 5e6),
], ids=["nan", "lengths", "under a period", "too few points"])
def test_sine_amplitude_rejects_broken_input(times, values, frequency):
    with pytest.raises(ValueError):
        study.amplitude(times, values, frequency)
