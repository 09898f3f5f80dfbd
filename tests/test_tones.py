# ==============================================================================
# test_tones.py -- lock, lock time and harmonics on synthetic tones
# ==============================================================================
import numpy as np
import pytest

from riolt import tones

F_IN = 8e9
START = 1e-9
STOP = START + 60 / F_IN
STEP = 0.5e-12


def timebase():
    return np.arange(0, STOP + STEP / 2, STEP)


def tone(time, frequency, amplitude=1.0, phase=0.0):
    return amplitude * np.cos(2 * np.pi * frequency * (time - START) + phase)


# ------------------------------------------------------------------------------
# Lock
# ------------------------------------------------------------------------------
def test_locked_tone_with_known_phase():
    time = timebase()
    wave = tone(time, 3 * F_IN, 0.4, np.radians(30)) + tone(time, F_IN, 0.02) + tone(time, 2 * F_IN, 0.03)
    result = tones.lock(time, wave, F_IN, START)
    assert result.locked
    assert result.phase_pp_deg < 0.5
    assert result.phase_deg[-1] % 360 == pytest.approx(30, abs=0.5)
    assert result.power_share > 0.99


def test_phase_sign_follows_a_lagging_tone():
    time = timebase()
    result = tones.lock(time, tone(time, 3 * F_IN, 0.4, np.radians(-50)), F_IN, START)
    assert result.phase_deg[-1] % 360 == pytest.approx(310, abs=0.5)


def test_beating_tone_is_unlocked():
    # 10 MHz off three times the input drifts 18 degrees over 40 periods.
    time = timebase()
    result = tones.lock(time, tone(time, 3 * F_IN + 10e6, 0.4), F_IN, START)
    assert not result.locked
    assert result.phase_pp_deg == pytest.approx(360 * 10e6 * 39 / F_IN, rel=0.05)


def test_pulled_tone_is_unlocked_and_small_wobble_is_locked():
    time = timebase()
    modulation = lambda depth: np.radians(depth) * np.sin(2 * np.pi * 300e6 * time)
    pulled = 0.4 * np.cos(2 * np.pi * 3 * F_IN * (time - START) + modulation(20))
    steady = 0.4 * np.cos(2 * np.pi * 3 * F_IN * (time - START) + modulation(3))
    assert not tones.lock(time, pulled, F_IN, START).locked
    result = tones.lock(time, steady, F_IN, START)
    assert result.locked
    assert result.phase_pp_deg == pytest.approx(6, abs=0.6)


def test_doubled_tone_is_unlocked():
    time = timebase()
    wave = tone(time, 2 * F_IN, 0.4) + tone(time, 3 * F_IN, 0.1)
    result = tones.lock(time, wave, F_IN, START)
    assert not result.locked
    assert result.power_share == pytest.approx(0.1 ** 2 / (0.1 ** 2 + 0.4 ** 2), rel=0.02)


def test_power_share_counts_half_of_the_output():
    time = timebase()
    wave = tone(time, 3 * F_IN, 1.0) + tone(time, F_IN, 1.0)
    assert tones.lock(time, wave, F_IN, START).power_share == pytest.approx(0.5, abs=0.01)


def test_lock_time_of_a_settling_phase():
    # Phase decays from 90 degrees with 1 ns, so it is within 5 degrees after
    # 1 ns * ln(18) = 2.89 ns; the measure ends at the end of that period.
    time = timebase()
    settle = np.radians(90) * np.exp(-np.clip(time - START, 0, None) / 1e-9)
    wave = 0.4 * np.cos(2 * np.pi * 3 * F_IN * (time - START) + settle)
    result = tones.lock(time, wave, F_IN, START)
    assert result.locked
    assert result.lock_time == pytest.approx(np.log(18) * 1e-9, abs=1.5 / F_IN)


def test_lock_time_is_taken_from_the_input_start():
    time = timebase()
    result = tones.lock(time, tone(time, 3 * F_IN, 0.4), F_IN, START)
    assert result.lock_time == pytest.approx(1 / F_IN)


def test_unlocked_run_has_no_lock_time():
    time = timebase()
    assert tones.lock(time, tone(time, 3 * F_IN + 50e6, 0.4), F_IN, START).lock_time == np.inf


def test_too_few_periods_fail():
    time = np.arange(0, START + 20 / F_IN, STEP)
    with pytest.raises(tones.MeasureError):
        tones.lock(time, tone(time, 3 * F_IN), F_IN, START)


def test_coarse_time_step_fails():
    time = np.arange(0, STOP, 1 / F_IN / 4)
    with pytest.raises(tones.MeasureError):
        tones.lock(time, tone(time, 3 * F_IN), F_IN, START)


# ------------------------------------------------------------------------------
# Harmonics
# ------------------------------------------------------------------------------
def test_harmonic_amplitudes_and_rejection():
    time = timebase()
    wave = tone(time, F_IN, 0.03) + tone(time, 2 * F_IN, 0.01, 1.0) + tone(time, 3 * F_IN, 0.3, 2.0) + 0.2
    result = tones.harmonics(time, wave, F_IN, START)
    assert result.amplitude[1:] == pytest.approx([0.03, 0.01, 0.3], rel=1e-3)
    assert result.rejection_db(1) == pytest.approx(20.0, abs=0.01)
    assert result.rejection_db(2) == pytest.approx(29.54, abs=0.01)


def test_worst_side_in_both_orders():
    assert tones.worst_side([0.25, 0.31], min) == (0.25, 0)
    assert tones.worst_side([0.31, 0.25], min) == (0.25, 1)
    assert tones.worst_side([1.31, 1.45], max) == (1.45, 1)
    assert tones.worst_side([1.45, 1.31], max) == (1.45, 0)


# ------------------------------------------------------------------------------
# Free-running tones
# ------------------------------------------------------------------------------
def test_frequency_of_a_free_running_tone():
    time = timebase()
    assert tones.frequency(time, tone(time, 24.137e9, 0.1, 0.4) + 0.05, START) == pytest.approx(24.137e9, rel=1e-4)


def test_frequency_needs_a_tone():
    time = timebase()
    with pytest.raises(tones.MeasureError):
        tones.frequency(time, np.zeros_like(time) + 0.3, START)


def test_swing_and_mean():
    time = timebase()
    wave = tone(time, 24e9, 0.13) + 1.1
    assert tones.swing(time, wave, START, STOP) == pytest.approx(0.13, rel=1e-3)
    assert tones.mean_over(time, wave, START, START + 40 / 24e9) == pytest.approx(1.1, abs=1e-4)
