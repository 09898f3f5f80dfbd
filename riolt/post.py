# ==============================================================================
# post.py -- figures of the plain-deck benches
# ==============================================================================
import os
from pathlib import Path

from . import measure, raw, tones


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise raw.RawError("SIGNOFF_DIR is unset, so there is no run folder to read")
    return Path(folder)


def lock24(folder):
    settings = measure.read_settings(folder / "bench.txt")
    result = measure.output(folder / "lock24.raw", settings["f_in"], settings["t_on"], settings["vdd"])
    figure("locked", int(result.lock.locked))
    figure("phase_pp_deg", result.lock.phase_pp_deg)
    figure("power_share", result.lock.power_share)
    figure("amplitude_mv", result.amplitude * 1e3)
    figure("hrr1_db", result.hrr1_db)
    figure("supply_mw", result.power * 1e3)


def locktime(folder):
    settings = measure.read_settings(folder / "bench.txt")
    result = measure.output(folder / "locktime.raw", settings["f_in"], settings["t_on"], settings["vdd"])
    lock_time(result, settings["f_in"])


def lock_time(result, f_in):
    """Figures of a lock time run."""
    figure("locked", int(result.lock.locked))
    if not result.lock.locked:
        print(f"note: not locked within {measure.lock_time_ns(result.lock, f_in):.1f} ns", flush=True)
    figure("lock_ns", measure.lock_time_ns(result.lock, f_in))
    figure("hrr2_db", result.hrr2_db)
    figure("phase_pp_deg", result.lock.phase_pp_deg)


def startup(folder):
    settings = measure.read_settings(folder / "bench.txt")
    waves = raw.read(folder / "startup.raw", measure.OUTPUTS)
    time = waves.axis
    read_at = settings["t_read"]
    sides = [tones.swing(time, waves[name], read_at - settings["t_window"], read_at) for name in measure.OUTPUTS]
    swing, _ = tones.worst_side(sides, min)
    figure("swing_mv", swing * 1e3)


POSTS = {"lock24": lock24, "locktime": locktime, "startup": startup}
