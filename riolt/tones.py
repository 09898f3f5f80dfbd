# ==============================================================================
# tones.py -- lock, lock time, harmonics and frequency of tones
# ==============================================================================
from dataclasses import dataclass

import numpy as np

POINTS_PER_PERIOD = 96
FINAL_PERIODS = 40
LOCK_PP_DEG = 10.0
LOCK_POWER_SHARE = 0.5
SETTLE_DEG = 5.0


class MeasureError(Exception):
    """A waveform too short or too sparse for the measurement asked."""


# ------------------------------------------------------------------------------
# Coherent period grid
# ------------------------------------------------------------------------------
def period_grid(time, wave, f_in, start, points=POINTS_PER_PERIOD):
    """Wave resampled on whole input periods from start, one row a period."""
    period = 1.0 / f_in
    count = int(np.floor((time[-1] - start) / period + 1e-9))
    if count < 1:
        raise MeasureError(f"no whole input period between {start:g} s and {time[-1]:g} s")
    if time[0] > start + 1e-15:
        raise MeasureError(f"the wave starts at {time[0]:g} s, after {start:g} s")
    step = np.diff(time[time >= start]).max(initial=0.0)
    if step > period / 8:
        raise MeasureError(f"time step {step:g} s is too coarse for {f_in:g} Hz")
    grid = start + np.arange(count * points) * (period / points)
    return np.interp(grid, time, wave).reshape(count, points)


def phasors(rows, harmonic):
    """Complex amplitude of a harmonic of the input in each period row."""
    points = rows.shape[1]
    kernel = np.exp(-2j * np.pi * harmonic * np.arange(points) / points)
    return 2.0 * (rows * kernel).mean(axis=1)


# ------------------------------------------------------------------------------
# Lock
# ------------------------------------------------------------------------------
@dataclass
class Lock:
    locked: bool
    phase_pp_deg: float
    power_share: float
    phase_deg: np.ndarray
    lock_time: float
    periods: int


def lock(time, diff, f_in, start, final=FINAL_PERIODS):
    """Phase of the 3f tone against three times the input, per input period.

    Phase is taken from start, where the input phase is zero. Locked means a
    peak-to-peak phase error of at most 10 degrees over the final periods and
    at least half of the output power in the 3f tone.
    """
    rows = period_grid(time, diff, f_in, start)
    if rows.shape[0] < final:
        raise MeasureError(f"{rows.shape[0]} whole periods after the input starts, {final} needed")
    third = phasors(rows, 3)
    phase = np.degrees(np.unwrap(np.angle(third)))
    window = phase[-final:]
    pp = float(window.max() - window.min())
    total = float((rows[-final:] ** 2).mean())
    tone = float((np.abs(third[-final:]) ** 2).mean() / 2.0)
    share = tone / total if total > 0 else 0.0
    locked = pp <= LOCK_PP_DEG and share >= LOCK_POWER_SHARE

    # Lock time: end of the first period after which the phase stays
    # within 5 degrees of its final mean.
    settled = np.abs(phase - window.mean()) <= SETTLE_DEG
    outside = np.nonzero(~settled)[0]
    first = 0 if outside.size == 0 else outside[-1] + 1
    lock_time = (first + 1) / f_in if locked and first < len(phase) else np.inf
    return Lock(locked, pp, share, phase, lock_time, rows.shape[0])


# ------------------------------------------------------------------------------
# Harmonics over the final window
# ------------------------------------------------------------------------------
@dataclass
class Harmonics:
    amplitude: np.ndarray

    def rejection_db(self, harmonic):
        """P(3f) - P(harmonic f), in dB."""
        return float(20.0 * np.log10(self.amplitude[3] / max(self.amplitude[harmonic], 1e-30)))


def harmonics(time, wave, f_in, start, final=FINAL_PERIODS):
    """Peak amplitudes of f, 2f and 3f from one DFT over the final periods."""
    rows = period_grid(time, wave, f_in, start)
    if rows.shape[0] < final:
        raise MeasureError(f"{rows.shape[0]} whole periods after the input starts, {final} needed")
    window = rows[-final:].ravel()
    spectrum = np.fft.rfft(window) * 2.0 / window.size
    amplitude = np.zeros(4)
    for harmonic in (1, 2, 3):
        amplitude[harmonic] = abs(spectrum[harmonic * final])
    return Harmonics(amplitude)


def worst_side(values, pick):
    """The worse of two per-side values, with its side index."""
    index = int(pick(range(len(values)), key=lambda i: values[i]))
    return values[index], index


# ------------------------------------------------------------------------------
# Free-running frequency and swing
# ------------------------------------------------------------------------------
def frequency(time, wave, start, stop=np.inf):
    """Mean frequency from interpolated rising zero crossings between start
    and stop."""
    keep = (time >= start) & (time <= stop)
    t, v = time[keep], wave[keep] - wave[keep].mean()
    rising = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    if rising.size < 3:
        raise MeasureError(f"{rising.size} rising crossings from {start:g} s to {stop:g} s, a tone needs 3")
    crossings = t[rising] - v[rising] * (t[rising + 1] - t[rising]) / (v[rising + 1] - v[rising])
    return float((rising.size - 1) / (crossings[-1] - crossings[0]))


def swing(time, wave, start, stop):
    """Half the peak-to-peak of a wave between two times."""
    keep = (time >= start) & (time <= stop)
    if keep.sum() < 8:
        raise MeasureError(f"fewer than 8 points between {start:g} s and {stop:g} s")
    return float((wave[keep].max() - wave[keep].min()) / 2.0)


def mean_over(time, wave, start, stop):
    """Time average of a wave between two times (trapezoidal)."""
    keep = (time >= start) & (time <= stop)
    if keep.sum() < 2:
        raise MeasureError(f"fewer than 2 points between {start:g} s and {stop:g} s")
    t, v = time[keep], wave[keep]
    return float(np.trapezoid(v, t) / (t[-1] - t[0]))
