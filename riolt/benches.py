# ==============================================================================
# benches.py -- band, lock range and stress command benches
# ==============================================================================
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import command, measure, post, raw, tones
from .command import Run

CODES = {"00": (0, 0), "01": (0, 1), "10": (1, 0), "11": (1, 1)}
NOMINAL_CODE = "01"
BAND_GHZ = [23.7, 23.8, 23.9, 24.0, 24.1, 24.2, 24.3]
TARGET_GHZ = 24.0

# The core swings fully within 1 ns of its operating point, and lock settles
# within about 1.5 ns of the input (locktime bench). A locked run still leaves
# 5 ns to settle before its final 40 input periods, because points near the
# edge of the lock range settle slower.
FREE_STOP = 5e-9
FREE_FROM = 2e-9
LOCK_ON = 2e-9
EDGE_DBM = -3.0
EDGE_GHZ = [BAND_GHZ[0], BAND_GHZ[-1]]

# One free-running run steps TRIM one bit at a time, so each step settles
# from a single switched leg. The first code also holds the core's start-up.
STEPPED_CODES = ["00", "01", "11", "10"]
TRIM_FIRST = 3e-9
TRIM_STEP = 2.5e-9
FREE_WINDOW = 1e-9
LOCK_STOP = 12e-9
STRESS_ON = 2e-9
STRESS_STOP = 8e-9
LEAST_SWING = 0.02

BRACKET = 0.20
STEPS = 7

# EMF per side of the 100 ohm differential source at 0 dBm available
AMP_0DBM = 0.447


def amplitude(dbm):
    return AMP_0DBM * 10 ** (dbm / 20)


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def note(text):
    print(f"note: {text}", flush=True)


def params(code, f_in=8e9, amp=AMP_0DBM, en=1, en0=None, t_on=LOCK_ON, t_en=1e-9, t_trim=1.0, step=TRIM_STEP):
    """Deck parameters of one run. TRIM holds code until t_trim, then steps
    through STEPPED_CODES every step (bench/top.inc)."""
    trim1, trim0 = CODES[code]
    return {"f_in": f"{f_in:.9g}", "t_on": f"{t_on:.6g}", "amp": amp, "en0": en if en0 is None else en0,
            "en": en, "t_en": f"{t_en:.6g}", "trim1": trim1, "trim0": trim0,
            "t_trim": f"{t_trim:.6g}", "dt_trim": f"{step:.6g}"}


# ------------------------------------------------------------------------------
# Free-running frequency of each code
# ------------------------------------------------------------------------------
def free_running(setting, codes, prefix):
    runs = [Run(f"{prefix}_free_{code}", params(code, amp=0, en=1), FREE_STOP, measure.OUTPUTS)
            for code in codes]
    found = {}
    for code, path in zip(codes, command.simulate_all(setting, runs)):
        frequency, swing = measure.free_running(path, FREE_FROM)
        if swing < LEAST_SWING:
            raise tones.MeasureError(f"code {code} swings {swing * 1e3:.1f} mV per side, so it does not oscillate")
        found[code] = frequency
        note(f"code {code} free-runs at {frequency / 1e9:.3f} GHz, {swing * 1e3:.0f} mV per side")
    return found


def stepped_windows(step=TRIM_STEP):
    """(start, stop) of each code's window in the stepped run, the last
    FREE_WINDOW of its step."""
    ends = [TRIM_FIRST + index * step for index in range(len(STEPPED_CODES))]
    return [(end - FREE_WINDOW, end) for end in ends]


def stepped_free_running(setting, prefix, step=TRIM_STEP):
    """Free-running frequency of every code from one run stepping TRIM."""
    windows = stepped_windows(step)
    run = Run(f"{prefix}_free", params(STEPPED_CODES[0], amp=0, en=1, t_trim=TRIM_FIRST, step=step), windows[-1][1],
              measure.OUTPUTS)
    found = {}
    for code, (frequency, swing) in zip(STEPPED_CODES, measure.free_windows(command.simulate(setting, run), windows)):
        if swing < LEAST_SWING:
            raise tones.MeasureError(f"code {code} swings {swing * 1e3:.1f} mV per side, so it does not oscillate")
        found[code] = frequency
        note(f"code {code} free-runs at {frequency / 1e9:.3f} GHz, {swing * 1e3:.0f} mV per side")
    return found


def nearest_codes(frequencies):
    return sorted(frequencies, key=lambda code: abs(frequencies[code] - TARGET_GHZ * 1e9))


# ------------------------------------------------------------------------------
# Band: one code over 23.7 to 24.3 GHz, and its edges at lower power
# ------------------------------------------------------------------------------
def band_runs(code, vectors):
    points = [(ghz, 0.0) for ghz in BAND_GHZ] + [(ghz, EDGE_DBM) for ghz in EDGE_GHZ]
    runs = [Run(f"band_{code}_{ghz:.1f}{'' if dbm == 0 else f'_{-dbm:g}dbm_down'}".replace(".", "p"),
                params(code, f_in=ghz * 1e9 / 3, amp=amplitude(dbm)), LOCK_STOP,
                measure.OUTPUTS + [measure.SUPPLY] + vectors)
            for ghz, dbm in points]
    return points, runs


def band(setting):
    units = setting.units()
    vectors = unit_vectors(units)
    frequencies = stepped_free_running(setting, "band")
    tried = {}
    for code in nearest_codes(frequencies)[:2]:
        points, runs = band_runs(code, vectors)
        paths = command.simulate_all(setting, runs)
        results = [measure.output(path, ghz * 1e9 / 3, LOCK_ON, setting.vdd) for (ghz, _), path in zip(points, paths)]
        for (ghz, dbm), result in zip(points, results):
            note(f"code {code} at {ghz:.1f} GHz, {dbm:+g} dBm: {'locked' if result.lock.locked else 'unlocked'}, "
                 f"phase {result.lock.phase_pp_deg:.1f} deg p-p, 3f share {result.lock.power_share:.2f}, "
                 f"{result.amplitude * 1e3:.0f} mV, rejection {result.hrr1_db:.1f} dB")
        grid = [result for (_, dbm), result in zip(points, results) if dbm == 0]
        edges = [result for (_, dbm), result in zip(points, results) if dbm != 0]
        misses = (sum(not result.lock.locked for result in grid), sum(not result.lock.locked for result in edges))
        tried[code] = (misses, grid, edges, [(run.name, path) for run, path in zip(runs, paths)])
        if misses == (0, 0):
            break

    code = min(tried, key=lambda key: tried[key][0])
    (grid_misses, edge_misses), grid, edges, paths = tried[code]
    offset = abs(frequencies[code] / 1e9 - TARGET_GHZ) / TARGET_GHZ * 100
    _, forward = extremes(units, vectors, paths)
    note(f"highest base-collector forward bias {forward[0]:.3f} V in {forward[1]} during {forward[2]}")
    figure("code", int(code, 2))
    figure("f0_ghz", frequencies[code] / 1e9)
    figure("f0_offset_pct", offset)
    figure("unlocked_points", grid_misses)
    figure("edge_unlocked_points", edge_misses)
    figure("hrr1_db", min(result.hrr1_db for result in grid))
    figure("amplitude_mv", min(result.amplitude for result in grid) * 1e3)
    figure("edge_amplitude_mv", min(result.amplitude for result in edges) * 1e3)
    figure("supply_mw", max(result.power for result in grid) * 1e3)
    figure("vbc_peak_v", forward[0])


# ------------------------------------------------------------------------------
# Band edges alone, for mismatch samples
# ------------------------------------------------------------------------------
def band_edges(setting):
    frequencies = stepped_free_running(setting, "edges")
    points = [(ghz, dbm) for dbm in (0.0, EDGE_DBM) for ghz in EDGE_GHZ]
    tried = {}
    for code in nearest_codes(frequencies)[:2]:
        runs = [Run(f"edges_{code}_{ghz:.1f}_{-dbm:g}dbm_down".replace(".", "p"),
                    params(code, f_in=ghz * 1e9 / 3, amp=amplitude(dbm)), LOCK_STOP, measure.OUTPUTS + [measure.SUPPLY])
                for ghz, dbm in points]
        results = [measure.output(path, ghz * 1e9 / 3, LOCK_ON, setting.vdd)
                   for (ghz, _), path in zip(points, command.simulate_all(setting, runs))]
        for (ghz, dbm), result in zip(points, results):
            note(f"code {code} at {ghz:.1f} GHz, {dbm:+g} dBm: {'locked' if result.lock.locked else 'unlocked'}, "
                 f"phase {result.lock.phase_pp_deg:.1f} deg p-p, {result.amplitude * 1e3:.0f} mV")
        misses = tuple(sum(not result.lock.locked for (_, dbm), result in zip(points, results) if dbm == level)
                       for level in (0.0, EDGE_DBM))
        tried[code] = misses
        if misses == (0, 0):
            break
    code = min(tried, key=lambda key: tried[key])
    figure("code", int(code, 2))
    figure("f0_offset_pct", abs(frequencies[code] / 1e9 - TARGET_GHZ) / TARGET_GHZ * 100)
    figure("unlocked_points", tried[code][0])
    figure("edge_unlocked_points", tried[code][1])


# ------------------------------------------------------------------------------
# Lock time of one mismatch sample, on the code that its own count picks
# ------------------------------------------------------------------------------
# The count steps every 1.5 ns rather than the band's 2.5 ns to save CPU
# time. Each code then reads within 0.15 % of its slower count. The lock run
# leaves 10 ns to lock after the input and then the final 40 input periods.
COUNT_STEP = 1.5e-9
LOCKTIME_F_IN = TARGET_GHZ * 1e9 / 3
LOCKTIME_STOP = LOCK_ON + 10e-9 + tones.FINAL_PERIODS / LOCKTIME_F_IN


def sample_lock(setting):
    code = nearest_codes(stepped_free_running(setting, "sample", step=COUNT_STEP))[0]
    f_in = LOCKTIME_F_IN
    run = Run(f"sample_lock_{code}", params(code, f_in=f_in), LOCKTIME_STOP, measure.OUTPUTS + [measure.SUPPLY])
    result = measure.output(command.simulate(setting, run), f_in, LOCK_ON, setting.vdd)
    figure("code", int(code, 2))
    post.lock_time(result, f_in)


# ------------------------------------------------------------------------------
# Lock range by bisection
# ------------------------------------------------------------------------------
def _locked(setting, name, f_in, en, amp):
    path = command.simulate(setting, Run(name, params(NOMINAL_CODE, f_in=f_in, en=en, amp=amp), LOCK_STOP,
                                         measure.OUTPUTS + [measure.SUPPLY]))
    return measure.output(path, f_in, LOCK_ON, setting.vdd).lock.locked


def edge(locked, centre, side, tag):
    """Last input frequency towards one side that locked(name, f_in) finds
    locked, by bisection from the centre."""
    if not locked(f"{tag}_0", centre):
        note(f"{tag}: the centre {3 * centre / 1e9:.3f} GHz does not lock")
        return centre
    inside, outside = centre, centre * (1 + side * BRACKET)
    for step in range(1, STEPS + 1):
        middle = (inside + outside) / 2
        if locked(f"{tag}_{step}", middle):
            inside = middle
        else:
            outside = middle
    if abs(outside - centre * (1 + side * BRACKET)) < 1e-6 * centre:
        note(f"{tag}: every step locked, the edge lies beyond the bracket")
    return inside


def lock_ranges(locked_for, centre, tag):
    """Lock edges of both EN states, four bisection chains side by side.
    locked_for(en) gives the locked(name, f_in) of one EN state. Returns
    {en: (low, high, width_pct)}, in input frequency."""
    chains = [(1, +1), (1, -1), (0, +1), (0, -1)]
    with ThreadPoolExecutor(max_workers=min(len(chains), command.pool_size())) as pool:
        edges = list(pool.map(
            lambda chain: edge(locked_for(chain[0]), centre, chain[1],
                               f"{tag}_en{chain[0]}_{'high' if chain[1] > 0 else 'low'}"),
            chains))
    return {en: (low, high, (high - low) / ((high + low) / 2) * 100)
            for en, (high, low) in ((1, edges[0:2]), (0, edges[2:4]))}


def lockrange(setting, dbm=0.0):
    centre = free_running(setting, [NOMINAL_CODE], "range")[NOMINAL_CODE] / 3
    amp = amplitude(dbm)
    if dbm != 0:
        note(f"input {dbm:+g} dBm available, {amp * 1e3:.0f} mV source EMF per side")
    ranges = lock_ranges(lambda en: lambda name, f_in: _locked(setting, name, f_in, en, amp), centre, "range")

    widths = {}
    for en, (low, high, width) in ranges.items():
        widths[en] = width
        note(f"EN = {en}: locks from {3 * low / 1e9:.3f} to {3 * high / 1e9:.3f} GHz")
        figure(f"low_en{en}_ghz", 3 * low / 1e9)
        figure(f"high_en{en}_ghz", 3 * high / 1e9)
    figure("f0_ghz", 3 * centre / 1e9)
    figure("width_pct", widths[1])
    figure("width_off_pct", widths[0])
    if widths[1] <= 0:
        raise tones.MeasureError("no lock with enhancement on, so the ratio has no value")
    figure("off_on_ratio", widths[0] / widths[1])


# ------------------------------------------------------------------------------
# Stress: highest Vce of every unit
# ------------------------------------------------------------------------------
def unit_vectors(units):
    """Node voltages that the collector, base and emitter of every unit need."""
    nodes = sorted({node for unit in units for node in unit.nodes[:3] if node != "0"})
    return [f"v({node})" for node in nodes]


def extremes(units, vectors, paths):
    """Highest Vce and highest base-collector forward bias over whole runs,
    each as (volts, unit, run)."""
    def voltage(waves, node):
        return 0.0 if node == "0" else waves[f"v({node})"]

    worst = (-np.inf, "", "")
    forward = (-np.inf, "", "")
    for name, path in paths:
        waves = raw.read(path, vectors)
        for unit in units:
            collector, base, emitter = unit.nodes[:3]
            vce = float(np.max(voltage(waves, collector) - voltage(waves, emitter)))
            vbc = float(np.max(voltage(waves, base) - voltage(waves, collector)))
            if vce > worst[0]:
                worst = (vce, unit.path, name)
            if vbc > forward[0]:
                forward = (vbc, unit.path, name)
    return worst, forward


def stress(setting):
    units = setting.units()
    vectors = unit_vectors(units)

    code = nearest_codes(stepped_free_running(setting, "stress"))[0]
    runs = [Run(f"stress_en{en}_{ghz:.1f}".replace(".", "p"),
                params(code, f_in=ghz * 1e9 / 3, en=en, t_on=STRESS_ON), STRESS_STOP, vectors)
            for ghz in (23.7, 24.0, 24.3) for en in (0, 1)]
    # Enhancement switched on with the input already present.
    runs.append(Run("stress_enable", params(code, en0=0, en=1, t_on=1e-9, t_en=STRESS_ON), STRESS_STOP, vectors))

    paths = [(run.name, path) for run, path in zip(runs, command.simulate_all(setting, runs))]
    worst, forward = extremes(units, vectors, paths)
    note(f"code {code}; highest Vce {worst[0]:.3f} V in {worst[1]} during {worst[2]}")
    note(f"highest base-collector forward bias {forward[0]:.3f} V in {forward[1]} during {forward[2]}")
    figure("vce_peak_v", worst[0])
    figure("vbc_peak_v", forward[0])


BENCHES = {"band": band, "band_edges": band_edges, "lockrange": lockrange, "sample_lock": sample_lock,
           "stress": stress}
