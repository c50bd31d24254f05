import numpy as np
import pytest

from adpll import refdtc_fit

PERIOD = refdtc_fit.PERIOD


def pulse(t, rise, fall, ramp=20e-12):
    return 1.2 * (np.clip((t - rise) / ramp + 0.5, 0, 1) - np.clip((t - fall) / ramp + 0.5, 0, 1))


def waveforms(step=4e-12, base=200e-12, invert=True, edges=17):
    """Ref rises at (j + 1) periods; the replica input falls base + d step later, d = max(j - 1, 0)."""
    t = np.arange(0, (edges + 1.5) * PERIOD, 1e-12)
    ref = np.zeros_like(t)
    replica = np.zeros_like(t)
    for edge in range(edges):
        start = (edge + 1) * PERIOD
        delay = base + refdtc_fit.code_at_edge(edge) * step
        ref += pulse(t, start, start + PERIOD / 2)
        replica += pulse(t, start + delay, start + PERIOD / 2 + delay)
    if invert:
        replica = 1.2 - replica
    return t, ref, replica


# KNOWN ANSWER

def test_delays_of_a_known_cell():
    t, ref, replica = waveforms()
    delays = refdtc_fit.delays(t, ref, replica, 0.6)
    assert delays.shape == (16,)
    assert delays == pytest.approx(np.arange(16) * 4e-12, abs=0.05e-12)


def test_delays_are_not_halved_or_doubled():
    t, ref, replica = waveforms(step=8e-12)
    assert refdtc_fit.delays(t, ref, replica, 0.6)[-1] == pytest.approx(120e-12, abs=1e-12)


def test_settling_edge_is_left_out():
    t, ref, replica = waveforms()
    assert refdtc_fit.delays(t, ref, replica, 0.6)[1] == pytest.approx(4e-12, abs=0.05e-12)


# BAD INPUT

def test_replica_of_wrong_polarity_fails():
    t, ref, replica = waveforms(invert=False)
    with pytest.raises(ValueError):
        refdtc_fit.delays(t, ref, replica, 0.6)


def test_missing_edges_fail():
    t, ref, replica = waveforms(edges=12)
    with pytest.raises(ValueError):
        refdtc_fit.delays(t, ref, replica, 0.6)


def test_garbled_waveform_fails():
    t, ref, replica = waveforms()
    replica[1000] = np.nan
    with pytest.raises(ValueError):
        refdtc_fit.delays(t, ref, replica, 0.6)
    with pytest.raises(ValueError):
        refdtc_fit.delays(t[:-1], ref, replica, 0.6)


def test_stuck_replica_fails():
    t, ref, _ = waveforms()
    with pytest.raises(ValueError):
        refdtc_fit.delays(t, ref, np.zeros_like(t), 0.6)
