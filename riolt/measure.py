# ==============================================================================
# measure.py -- figures of one tripler run
# ==============================================================================
from dataclasses import dataclass

from . import raw, tones

OUTPUTS = ["v(loadp)", "v(loadn)"]
SUPPLY = "i(vsupply)"


@dataclass
class Output:
    lock: tones.Lock
    amplitude: float
    hrr1_db: float
    hrr2_db: float
    power: float


def final_window(lock, f_in, start, final=tones.FINAL_PERIODS):
    return start + (lock.periods - final) / f_in, start + lock.periods / f_in


def output(path, f_in, start, vdd):
    """Lock, worse-side harmonics and supply power of a driven run."""
    waves = raw.read(path, OUTPUTS + [SUPPLY])
    time, plus, minus = waves.axis, waves["v(loadp)"], waves["v(loadn)"]
    lock = tones.lock(time, plus - minus, f_in, start)
    sides = [tones.harmonics(time, wave, f_in, start) for wave in (plus, minus)]

    amplitude, _ = tones.worst_side([side.amplitude[3] for side in sides], min)
    hrr1, _ = tones.worst_side([side.rejection_db(1) for side in sides], min)
    hrr2, _ = tones.worst_side([side.rejection_db(2) for side in sides], min)

    begin, end = final_window(lock, f_in, start)
    current = -tones.mean_over(time, waves[SUPPLY], begin, end)
    if current <= 0:
        raise tones.MeasureError(f"the supply sinks {-current:g} A, so its sign or node is wrong")
    return Output(lock, amplitude, hrr1, hrr2, vdd * current)


def lock_time_ns(lock, f_in):
    """Lock time in ns. A run that does not lock gives its length after the
    input, a lower bound on its lock time, so that it fails a lock time row."""
    return (lock.lock_time if lock.locked else lock.periods / f_in) * 1e9


def free_running(path, start, stop=None):
    """Frequency and worse-side swing of an undriven run between start and
    stop (the run's end if None)."""
    waves = raw.read(path, OUTPUTS)
    return free_window(waves, start, waves.axis[-1] if stop is None else stop)


def free_windows(path, windows):
    """Frequency and worse-side swing in each (start, stop) window of one
    undriven run, as a list."""
    waves = raw.read(path, OUTPUTS)
    if windows and windows[-1][1] > waves.axis[-1] * (1 + 1e-9):
        raise tones.MeasureError(f"the run ends at {waves.axis[-1]:g} s, before its last window")
    return [free_window(waves, start, stop) for start, stop in windows]


def free_window(waves, start, stop):
    time, plus, minus = waves.axis, waves["v(loadp)"], waves["v(loadn)"]
    frequency = tones.frequency(time, plus - minus, start, stop)
    swing, _ = tones.worst_side([tones.swing(time, wave, start, stop) for wave in (plus, minus)], min)
    return frequency, swing


def read_settings(path):
    """name = value lines that a deck wrote beside its raw file."""
    settings = {}
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise raw.RawError(f"{path}: no bench settings file") from None
    for line in text.splitlines():
        if not line.strip():
            continue
        name, sep, value = line.partition("=")
        try:
            settings[name.strip()] = float(value)
        except ValueError:
            raise raw.RawError(f"{path}: unreadable line '{line}'") from None
        if not sep:
            raise raw.RawError(f"{path}: unreadable line '{line}'")
    return settings
