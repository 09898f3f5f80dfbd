# ==============================================================================
# model.py -- fits and lock width of the Verilog-A model
# ==============================================================================
from dataclasses import dataclass
import json

import numpy as np

from . import benches, command, raw, tones
from .benches import figure, note

# ------------------------------------------------------------------------------
# Runs of the fits
# ------------------------------------------------------------------------------
TANK_HZ       = (20e9, 28e9, 161)
TANK_FIT_HZ   = (22e9, 26e9)
XFMR_HZ       = (4e9, 36e9, 641)
XFMR_FIT_HZ   = (12e9, 21e9)
XFMR_CENTRES  = (10e9, 22e9)
XFMR_QS       = (0.2, 30)
XFMR_GRID     = 41
XFMR_ZOOMS    = 4
XFMR_FIT_ERROR = 0.1
DF_HZ         = 24e9
DF_SIDE_MV    = [10, 15, 22, 33, 50, 70, 100, 140, 180, 220, 260, 300]
DF_STOP       = 2e-9
DF_FINAL      = 24
FREE_FINAL    = 24
INJECT_GHZ    = [7.6, 8.0, 8.5]
INJECT_DBM    = [-10, -4, 0, 6]
INJECT_8G_DBM = [-7, -2, 2, 4]
INJECT_STOP   = 2e-9
INJECT_FINAL  = 8
SWEEP_DBM     = [-10, -8, -6, -4, -3, -2, 0, 2, 3, 4, 6]

KICK       = "ikick  tp  tn  pwl(0 0 10p 20u 20p 0)"
MODEL_FILE = "riolt_ilft.model"

# written vectors
DRIVE    = "idrive"
INJECT   = "iinj"
TRANSFER = "zba"


@dataclass
class Deck:
    """One ngspice deck of the fits; writes NAME.raw with its vectors."""
    name: str
    body: str
    control: str
    kit: bool = True

    def deck(self, setting):
        includes = f".include {setting.header}\n.include {setting.cells}\n" if self.kit else ""
        return f"* {self.name}\n{includes}{self.body}\n.control\n{self.control}\n.endc\n.end\n"


def core(setting, params):
    """The tripler with the sources and loads of every transient bench."""
    root = setting.root
    lines = "\n".join(f".param {key} = {value}" for key, value in params.items())
    return f""".include {root / 'design/coils.spice'}
.include {root / 'design/riolt.spice'}
{lines}
vsupply  vdd 0  {{vdd}}
.include {root / 'bench/top.inc'}"""


def reference_check(name):
    """Control lines that void a run whose reference sits at zero current."""
    return f"""let iref_ua = abs(@n.xdut.xbias.xcore.xrdelta.nr1[ibody]) * 1e6
if iref_ua < 10
  echo "error: {name}: reference at its zero-current state"
  quit 1
end"""


# ------------------------------------------------------------------------------
# Transistor decks
# ------------------------------------------------------------------------------
def tank_deck(setting, code):
    """Differential impedance of the whole core at rest across the tank."""
    name = f"tank_{code}"
    params = benches.params(code, amp=0, t_on=1)
    start, stop, points = TANK_HZ
    body = core(setting, params) + "\nitank  xdut.tn  xdut.tp  dc 0  ac 1"
    control = f"""save v(xdut.tp) v(xdut.tn) @n.xdut.xbias.xcore.xrdelta.nr1[ibody]
op
{reference_check(name)}
ac lin {points} {start:g} {stop:g}
let z = v(xdut.tp) - v(xdut.tn)
write {name}.raw z"""
    return Deck(name, body, control)


def xfmr_deck(setting):
    """Transfer impedance from node A to node B, whole core at rest."""
    params = benches.params(benches.NOMINAL_CODE, amp=0, t_on=1)
    start, stop, points = XFMR_HZ
    body = core(setting, params) + "\nia  0  xdut.a  dc 0  ac 1"
    control = f"""save v(xdut.b) @n.xdut.xbias.xcore.xrdelta.nr1[ibody]
op
{reference_check('xfmr')}
ac lin {points} {start:g} {stop:g}
let zba = v(xdut.b)
write xfmr.raw zba"""
    return Deck("xfmr", body, control)


def free_deck(setting):
    """The whole core free-running on the nominal code, tank saved."""
    params = benches.params(benches.NOMINAL_CODE, amp=0, t_on=1)
    control = f"""save v(xdut.tp) v(xdut.tn)
tran 1p {benches.FREE_STOP:g} 0 1p
let tank = v(xdut.tp) - v(xdut.tn)
write free.raw tank"""
    return Deck("free", core(setting, params), control)


def osc_body(side):
    """riolt_osc with its bias, its tank nodes driven from the feed node.
    Both blocks come from the sign-off tool's netlist of the bench's cells."""
    return f"""vdd    vdd  0  {{vdd}}
ven    en   0  {{vdd}}
xbias  vdd  0  en  vbpp  vbinj  vbosc  vbbuf  eo  riolt_bias
xosc   tp   tn  tf  vbosc  eo  vdd  0  riolt_osc
vtp    tp   tf  dc 0  ac 0.5    sin(0 {side:g} {DF_HZ:g})
vtn    tn   tf  dc 0  ac 0.5 180  sin(0 {-side:g} {DF_HZ:g})"""


def osc_ac_deck(setting):
    """Small-signal admittance of the oscillator pair across the tank."""
    start, stop, points = TANK_HZ
    control = f"""save i(vtp) i(vtn)
op
ac lin {points} {start:g} {stop:g}
let y = (i(vtn) - i(vtp)) / 2
write osc_ac.raw y"""
    return Deck("osc_ac", osc_body(0), control)


def osc_df_deck(setting, side_mv):
    """The pair driven at 24 GHz, for its describing function."""
    name = f"osc_df_{side_mv}mv"
    control = f"""save v(tp) v(tn) i(vtp) i(vtn)
tran 1p {DF_STOP:g} 0 1p
let v = v(tp) - v(tn)
let idrive = (i(vtn) - i(vtp)) / 2
write {name}.raw v idrive"""
    return Deck(name, osc_body(side_mv * 1e-3), control)


def power_tag(dbm):
    """A power as it goes into names: p3, m10."""
    return f"{dbm:+d}".replace("+", "p").replace("-", "m")


def inject_deck(setting, ghz, dbm, en, own=False):
    """Short-circuit current into the tank, held by a 0 V source. With own,
    node B is held at AC ground, which leaves the pair's own terms."""
    tag = "own" if own else f"inject_en{en}"
    name = f"{tag}_{ghz:.1f}".replace(".", "p") + f"_{power_tag(dbm)}"
    params = benches.params(benches.NOMINAL_CODE, f_in=ghz * 1e9, amp=benches.amplitude(dbm), en=en, t_on=0)
    body = core(setting, params) + "\nvclamp  xdut.tp  xdut.tn  0"
    if own:
        body += "\nchold   xdut.b   0        100p"
    control = f"""save i(vclamp) v(inp) v(inn) @inoise[current]
tran 1p {INJECT_STOP:g} 0 1p
let vin = v(inp) - v(inn)
let iinj = i(vclamp) + @inoise[current]
write {name}.raw vin iinj"""
    return Deck(name, body, control)


# ------------------------------------------------------------------------------
# Fits
# ------------------------------------------------------------------------------
def final_phasors(path, names, frequency, final, harmonics=(1,)):
    """Phasors of whole periods at the end of a run, by coherent DFT."""
    waves = raw.read(path, names)
    result = {}
    for name in names:
        rows = tones.period_grid(waves.axis, waves[name], frequency, 0.0)
        if rows.shape[0] < final:
            raise tones.MeasureError(f"{path}: {rows.shape[0]} whole periods, {final} needed")
        window = rows[-final:]
        result[name] = {harmonic: complex(tones.phasors(window, harmonic).mean()) for harmonic in harmonics}
    return result


def fit_tank(paths, osc_path):
    """Coil, loss and the capacitance of each code, with the oscillator
    pair's own small-signal admittance taken out, so that the pair's linear
    loss is counted once, in its describing function."""
    osc = raw.read(osc_path, ["y"], keep_complex=True)
    fits = {}
    for code, path in paths.items():
        waves = raw.read(path, ["z"], keep_complex=True)
        frequency = waves.axis
        rest = 1 / waves["z"] - osc["y"]
        keep = (frequency >= TANK_FIT_HZ[0]) & (frequency <= TANK_FIT_HZ[1])
        # B = w C - 1 / (w L), in columns scaled to the fit band's centre
        centre = 2 * np.pi * np.mean(TANK_FIT_HZ)
        ratio = 2 * np.pi * frequency[keep] / centre
        columns = np.column_stack([ratio, -1 / ratio])
        (susceptance, inverse), *_ = np.linalg.lstsq(columns, rest.imag[keep], rcond=None)
        capacitance, inverse = susceptance / centre, inverse * centre
        if capacitance <= 0 or inverse <= 0:
            raise tones.MeasureError(f"code {code}: the tank's susceptance fits no positive L and C")
        resonance = 1 / np.sqrt(capacitance / inverse) / (2 * np.pi)
        loss = float(np.interp(resonance, frequency, rest.real))
        fits[code] = (float(capacitance), float(1 / inverse), loss, float(resonance))
    nominal = fits[benches.NOMINAL_CODE]
    inductance, loss = nominal[1], nominal[2]
    # one coil for every code: each code's capacitance from its resonance
    capacitances = {code: 1 / ((2 * np.pi * fit[3]) ** 2 * inductance) for code, fit in fits.items()}
    return inductance, loss, capacitances, {code: fit[3] for code, fit in fits.items()}


def tanh_fundamental(x):
    """Fundamental of tanh(x cos theta), as a share of one: x for small x."""
    theta = np.linspace(0, 2 * np.pi, 256, endpoint=False)
    return 2 * np.mean(np.tanh(np.outer(x, np.cos(theta))) * np.cos(theta), axis=1)


def oscillator_conductance(fits, amplitude):
    """Describing-function conductance of the fitted pair at an amplitude."""
    knee = fits["g0"] / fits["i_sat"]
    return fits["g_lin"] - fits["i_sat"] * tanh_fundamental(np.atleast_1d(knee * amplitude))[0] / amplitude


def tank_swing(path):
    """Frequency and differential amplitude of a free-running tank."""
    waves = raw.read(path, ["tank"])
    frequency = tones.frequency(waves.axis, waves["tank"], benches.FREE_FROM)
    rows = tones.period_grid(waves.axis, waves["tank"], frequency, benches.FREE_FROM)
    return frequency, float(abs(tones.phasors(rows[-FREE_FINAL:], 1).mean()))


def fit_oscillator(amplitudes, admittances):
    """g_lin, g0, i_sat of the tanh from the describing function over the
    differential amplitude, and its capacitance as c0 + 0.75 c2 A^2, the
    describing function of a charge c0 v + c2 v^3."""
    amplitudes = np.asarray(amplitudes)
    conductance = np.real(admittances)
    best = None
    for knee in np.geomspace(0.3, 300, 600):
        columns = np.column_stack([np.ones_like(amplitudes), -tanh_fundamental(knee * amplitudes) / amplitudes])
        solution, *_ = np.linalg.lstsq(columns, conductance, rcond=None)
        error = np.sum((columns @ solution - conductance) ** 2)
        if solution[1] > 0 and (best is None or error < best[0]):
            best = (error, knee, solution)
    if best is None:
        raise tones.MeasureError("no tanh fits the describing function with a positive i_sat")
    _, knee, (g_lin, i_sat) = best
    capacitance = np.imag(admittances) / (2 * np.pi * DF_HZ)
    columns = np.column_stack([np.ones_like(amplitudes), 0.75 * amplitudes ** 2])
    (c0, c2), *_ = np.linalg.lstsq(columns, capacitance, rcond=None)
    rms = np.sqrt(best[0] / len(amplitudes)) / np.max(np.abs(conductance))
    return ({"g_lin": float(g_lin), "g0": float(knee * i_sat), "i_sat": float(i_sat)},
            (float(c0), float(c2)), float(rms))


def band_pass_error(frequency, transfer, centre, q):
    """Relative rms error of the closest complex multiple of a band-pass."""
    shape = band_pass(centre, q, frequency)[0]
    scale = np.vdot(shape, transfer) / np.vdot(shape, shape)
    return np.linalg.norm(transfer - scale * shape) / np.linalg.norm(transfer)


def fit_transformer(path):
    """Centre and Q of the 16 GHz mode: the band-pass whose complex
    multiple comes closest to Z_BA over the 2f band of the model's inputs,
    found on a grid and then on finer grids around the best point."""
    waves = raw.read(path, [TRANSFER], keep_complex=True)
    inside = (waves.axis >= XFMR_FIT_HZ[0]) & (waves.axis <= XFMR_FIT_HZ[1])
    frequency, transfer = waves.axis[inside], waves[TRANSFER][inside]

    low, high = XFMR_CENTRES
    q_low, q_high = XFMR_QS
    for depth in range(XFMR_ZOOMS):
        centres, qs = np.linspace(low, high, XFMR_GRID), np.geomspace(q_low, q_high, XFMR_GRID)
        errors = np.array([[band_pass_error(frequency, transfer, centre, q) for q in qs] for centre in centres])
        row, column = np.unravel_index(np.argmin(errors), errors.shape)
        if depth == 0 and (row in (0, XFMR_GRID - 1) or column in (0, XFMR_GRID - 1)):
            raise tones.MeasureError("the fitted 16 GHz mode lies at the edge of its search")
        low, high = centres[max(row - 1, 0)], centres[min(row + 1, XFMR_GRID - 1)]
        q_low, q_high = qs[max(column - 1, 0)], qs[min(column + 1, XFMR_GRID - 1)]
    error, centre, q = errors[row, column], centres[row], qs[column]

    figure("xfmr_fit_rms_pct", error * 100)
    if error > XFMR_FIT_ERROR:
        raise tones.MeasureError(f"no band-pass fits the transfer A to B within {XFMR_FIT_ERROR:.0%} "
                                 f"({error:.1%} at best)")
    return float(centre), float(q)


def band_pass(f_mix, q_mix, frequency):
    """Band-pass state and its quadrature for a tone at frequency."""
    s = 1j * frequency / f_mix
    pass_state = (1 / q_mix) / (s + 1 / q_mix + 1 / s)
    return pass_state, pass_state / s


OWN = ["a3", "a5", "a7", "a9"]
MIXED = ["m2i", "m2q", "m4i", "m4q", "m6i", "m6q"]


def injection_terms(amplitude, f_in, f_mix, q_mix, points=64):
    """3f phasors of the model's injection terms for vin = A cos(wt): the
    odd powers of OWN, then vin times the band-pass state and its quadrature
    of vin^2, vin^4 and vin^6, as MIXED."""
    theta = 2 * np.pi * np.arange(points) / points
    vin = amplitude * np.cos(theta)
    terms = [vin ** 3, vin ** 5, vin ** 7, vin ** 9]
    for power in (2, 4, 6):
        spectrum = np.fft.rfft(vin ** power)
        pass_spectrum = np.zeros_like(spectrum)
        quadrature_spectrum = np.zeros_like(spectrum)
        for harmonic in range(1, len(spectrum)):
            pass_state, quadrature = band_pass(f_mix, q_mix, harmonic * f_in)
            pass_spectrum[harmonic] = spectrum[harmonic] * pass_state
            quadrature_spectrum[harmonic] = spectrum[harmonic] * quadrature
        terms.append(vin * np.fft.irfft(pass_spectrum, points))
        terms.append(vin * np.fft.irfft(quadrature_spectrum, points))
    return np.array([2 * np.fft.rfft(term)[3] / points for term in terms])


def weighted_fit(columns, targets, weights):
    """Real coefficients of complex columns, each point weighed, and the
    weighed rms error as a share."""
    rows = columns * weights[:, None]
    goal = targets * weights
    matrix = np.vstack([rows.real, rows.imag])
    vector = np.concatenate([goal.real, goal.imag])
    solution, *_ = np.linalg.lstsq(matrix, vector, rcond=None)
    error = np.abs(rows @ solution - goal)
    return solution, float(np.sqrt(np.mean(error ** 2)))


def referred(points):
    """Each point's 3f current turned to the phase of its input, so that
    vin = |V1| cos(wt)."""
    return np.array([i3 * np.exp(-3j * np.angle(v1)) for _, v1, _, i3 in points])


def fit_own(points, f_mix, q_mix):
    """The pair's own odd terms, from runs with node B held at AC ground.
    Their mean phase against vin^3 becomes a common turn of the injection
    current, which moves only the lock phase."""
    currents = referred(points)
    weights = 1 / np.abs(currents)
    turn = -np.angle(np.sum(currents * weights))
    columns = np.array([injection_terms(abs(v1), f_in, f_mix, q_mix)[:len(OWN)] for f_in, v1, _, _ in points])
    solution, rms = weighted_fit(columns, currents * np.exp(1j * turn), weights)
    weakest = min(points, key=lambda point: abs(point[1]))
    a1 = (weakest[2] * np.exp(-1j * np.angle(weakest[1])) * np.exp(1j * turn)).real / abs(weakest[1])
    return {"a1": float(a1), **dict(zip(OWN, map(float, solution)))}, turn, rms


def fit_state(points, own_sizes, turn, f_mix, q_mix):
    """Every coefficient of one EN state from its runs with node B free. The
    odd terms take up the part of the mixed current that does not turn with
    frequency. Each point is weighed by the pair's own current at its drive
    (own_sizes), which grows smoothly with drive, where the sum can pass near
    zero."""
    currents = referred(points) * np.exp(1j * turn)
    columns = np.array([injection_terms(abs(v1), f_in, f_mix, q_mix) for f_in, v1, _, _ in points])
    weights = 1 / np.asarray(own_sizes)
    solution, rms = weighted_fit(columns, currents, weights)
    return dict(zip(OWN + MIXED, map(float, solution))), rms


def injection_parts(coefficients, amplitude, f_in, f_mix, q_mix):
    """Own and mixed 3f current of the fitted model at one point."""
    terms = injection_terms(amplitude, f_in, f_mix, q_mix)
    own = sum(coefficients[name] * terms[index] for index, name in enumerate(OWN))
    mixed = sum(coefficients[name] * terms[index] for index, name in enumerate(MIXED, len(OWN)))
    return own, mixed


def injection_current(coefficients, amplitude, f_in, f_mix, q_mix):
    return sum(injection_parts(coefficients, amplitude, f_in, f_mix, q_mix))


# ------------------------------------------------------------------------------
# Model decks
# ------------------------------------------------------------------------------
def model_card(fits):
    values = " ".join(f"{key}={value:.8g}" for key, value in fits.items())
    return f".model ilft riolt_ilft {values}"


def model_deck(fits, name, f_in, amp, en, stop, t_on=benches.LOCK_ON, code=benches.NOMINAL_CODE):
    """The model with the source and the kick of the transistor benches."""
    body = f"""{model_card(fits)}
nmodel  inp  inn  tp  tn  ilft  en={en}  code={int(code, 2)}
rcmp    tp   0    1meg
rcmn    tn   0    1meg
bsp   sp  0  v = {amp} * sin(2 * pi * {f_in:.9g} * (time - {t_on:g})) * min(max((time - {t_on:g}) / 100p, 0), 1)
bsn   sn  0  v = -{amp} * sin(2 * pi * {f_in:.9g} * (time - {t_on:g})) * min(max((time - {t_on:g}) / 100p, 0), 1)
rsp   sp  inp  50
rsn   sn  inn  50
{KICK}"""
    control = f"""save v(tp) v(tn)
tran 1p {stop:g} 0 1p
let tank = v(tp) - v(tn)
write {name}.raw tank"""
    return Deck(name, body, control, kit=False)


def model_free(setting, fits, tag):
    path = command.simulate(setting, model_deck(fits, f"{tag}_free", 8e9, 0, 1, benches.FREE_STOP))
    frequency, swing = tank_swing(path)
    if swing < benches.LEAST_SWING:
        raise tones.MeasureError(f"the model swings {swing * 1e3:.1f} mV, so it does not oscillate")
    return frequency, swing


def model_locked(setting, fits, en, amp):
    def locked(name, f_in):
        path = command.simulate(setting, model_deck(fits, name, f_in, amp, en, benches.LOCK_STOP))
        waves = raw.read(path, ["tank"])
        return tones.lock(waves.axis, waves["tank"], f_in, benches.LOCK_ON).locked
    return locked


def model_range(setting, fits, centre, dbm, tag):
    """Lock edges of the model in both EN states, by the transistors' bisection,
    in output frequency."""
    amp = benches.amplitude(dbm)
    ranges = benches.lock_ranges(lambda en: model_locked(setting, fits, en, amp), centre, tag)
    return {en: (3 * low, 3 * high, width) for en, (low, high, width) in ranges.items()}


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------
def fit(setting):
    """Every transistor run of the fits, then the fitted parameters."""
    tank = {code: tank_deck(setting, code) for code in benches.CODES}
    decks = list(tank.values()) + [xfmr_deck(setting), osc_ac_deck(setting), free_deck(setting)]
    decks += [osc_df_deck(setting, side) for side in DF_SIDE_MV]
    # three frequencies at four powers, and more powers at 8 GHz, which keep
    # the polynomial from swinging between the powers of the sweep; the
    # pair's own current turns by about 3 degrees from 7.6 to 8.5 GHz, so it
    # is run at 8 GHz alone
    grid = [(ghz, dbm) for ghz in INJECT_GHZ for dbm in INJECT_DBM] + [(8.0, dbm) for dbm in INJECT_8G_DBM]
    own_grid = [(8.0, dbm) for dbm in sorted(set(INJECT_DBM + INJECT_8G_DBM))]
    inject = {en: [inject_deck(setting, ghz, dbm, en) for ghz, dbm in grid] for en in (1, 0)}
    inject["own"] = [inject_deck(setting, ghz, dbm, 1, own=True) for ghz, dbm in own_grid]
    decks += [deck for group in inject.values() for deck in group]
    paths = dict(zip([deck.name for deck in decks], command.simulate_all(setting, decks)))

    inductance, loss, capacitances, resonances = fit_tank({code: paths[deck.name] for code, deck in tank.items()},
                                                          paths["osc_ac"])
    f_mix, q_mix = fit_transformer(paths["xfmr"])

    amplitudes, admittances = [], []
    for side in DF_SIDE_MV:
        found = final_phasors(paths[f"osc_df_{side}mv"], ["v", DRIVE], DF_HZ, DF_FINAL)
        amplitudes.append(abs(found["v"][1]))
        admittances.append(found[DRIVE][1] / found["v"][1])
    oscillator, (c0, c2), osc_rms = fit_oscillator(amplitudes, np.array(admittances))
    small = raw.read(paths["osc_ac"], ["y"], keep_complex=True)
    y_ac = complex(np.interp(DF_HZ, small.axis, small["y"].real) + 1j * np.interp(DF_HZ, small.axis, small["y"].imag))
    df_check = abs(admittances[0] - y_ac) / abs(y_ac) * 100

    # The buffer and the trim load the tank more at full swing than at rest,
    # and the amplitude hangs on the small difference of the tank's loss and
    # the pair's conductance. So the loss and the capacitance are set where
    # the transistors free-run, where the pair and the tank cancel. The AC
    # fit keeps the coil and the steps between codes.
    free_frequency, free_amplitude = tank_swing(paths["free"])
    swing_loss = -oscillator_conductance(oscillator, free_amplitude)
    c_osc = c0 + 0.75 * c2 * free_amplitude ** 2
    shift = 1 / ((2 * np.pi * free_frequency) ** 2 * inductance) - c_osc - capacitances[benches.NOMINAL_CODE]
    fits = {"l_tank": inductance, "g_tank": swing_loss, "f_mix": f_mix, "q_mix": q_mix, **oscillator, "c_osc": c_osc}
    for code, capacitance in capacitances.items():
        fits[f"c_code{int(code, 2)}"] = capacitance + shift
    report = {"tank_resonance_ghz": {code: value / 1e9 for code, value in resonances.items()},
              "df_side_mv": DF_SIDE_MV, "df_amplitude_v": amplitudes,
              "df_admittance": [[value.real, value.imag] for value in admittances]}

    points = {}
    for group, group_decks in inject.items():
        points[group] = []
        for (ghz, dbm), deck in zip(own_grid if group == "own" else grid, group_decks):
            found = final_phasors(paths[deck.name], ["vin", INJECT], ghz * 1e9, INJECT_FINAL, (1, 3))
            points[group].append((ghz * 1e9, found["vin"][1], found[INJECT][1], found[INJECT][3]))
    nominal = grid.index((8.0, 0))

    own, turn, own_rms = fit_own(points["own"], f_mix, q_mix)
    own_size = dict(zip([dbm for _, dbm in own_grid], np.abs(referred(points["own"]))))
    figure("inject_own_fit_rms_pct", own_rms * 100)
    report["turn_deg"] = float(np.degrees(turn))
    for group, group_points in points.items():
        report[f"inject_{group}"] = [[f / 1e9, abs(v1), abs(i3), float(np.degrees(np.angle(i3 * np.exp(-3j * np.angle(v1)))))]
                                     for f, v1, _, i3 in group_points]
    for en in (1, 0):
        coefficients, rms = fit_state(points[en], [own_size[dbm] for _, dbm in grid], turn, f_mix, q_mix)
        coefficients["a1"] = own["a1"]
        prefix = "on" if en else "off"
        fits.update({f"{prefix}_{key}": value for key, value in coefficients.items()})
        # printed as the pair's own current and what the EN state adds to it
        amplitude = abs(points[en][nominal][1])
        own_part = injection_current({**own, **dict.fromkeys(MIXED, 0.0)}, amplitude, 8e9, f_mix, q_mix)
        mixed_part = injection_current(coefficients, amplitude, 8e9, f_mix, q_mix) - own_part
        figure(f"i3_en{en}_ua", abs(own_part + mixed_part) * 1e6)
        figure(f"mix_en{en}_ratio", abs(mixed_part) / abs(own_part))
        figure(f"mix_en{en}_phase_deg", float(np.degrees(np.angle(mixed_part / own_part))))
        figure(f"inject_en{en}_fit_rms_pct", rms * 100)

    figure("l_tank_ph", inductance * 1e12)
    figure("c_tank_ff", capacitances[benches.NOMINAL_CODE] * 1e15)
    figure("g_tank_rest_us", loss * 1e6)
    figure("g_tank_us", swing_loss * 1e6)
    figure("free_ghz", free_frequency / 1e9)
    figure("free_tank_mv", free_amplitude * 1e3)
    figure("g_lin_us", oscillator["g_lin"] * 1e6)
    figure("g0_us", oscillator["g0"] * 1e6)
    figure("i_sat_ua", oscillator["i_sat"] * 1e6)
    figure("c_osc_ff", c_osc * 1e15)
    figure("c_tank_shift_ff", shift * 1e15)
    figure("df_fit_rms_pct", osc_rms * 100)
    figure("df_ac_error_pct", df_check)
    figure("f_mix_ghz", f_mix / 1e9)
    figure("q_mix", q_mix)
    return fits, report


def model(setting, powers=False):
    fits, report = fit(setting)
    (setting.folder / MODEL_FILE).write_text(
        "* generated by python3 -m riolt model from the fits at this corner\n" + model_card(fits) + "\n")
    (setting.folder / "fits.json").write_text(json.dumps({"fits": fits, "report": report}, indent=1))

    frequency, swing = model_free(setting, fits, "model")
    centre = frequency / 3
    note(f"the model free-runs at {frequency / 1e9:.3f} GHz, {swing * 1e3:.0f} mV differential")
    figure("model_free_tank_mv", swing * 1e3)
    ranges = model_range(setting, fits, centre, 0, "model")
    for en, (low, high, width) in ranges.items():
        note(f"EN = {en}: the model locks from {low / 1e9:.3f} to {high / 1e9:.3f} GHz")
    figure("f0_ghz", frequency / 1e9)
    figure("low_ghz", ranges[1][0] / 1e9)
    figure("high_ghz", ranges[1][1] / 1e9)
    figure("width_pct", ranges[1][2])
    figure("width_off_pct", ranges[0][2])
    if powers:
        sweep(setting, fits, centre)


def sweep(setting, fits, centre):
    """Lock range of the model against input power, both EN states."""
    for dbm in SWEEP_DBM:
        tag = power_tag(dbm)
        ranges = model_range(setting, fits, centre, dbm, f"sweep_{tag}")
        for en, (low, high, width) in ranges.items():
            figure(f"sweep_{tag}dbm_en{en}_low_ghz", low / 1e9)
            figure(f"sweep_{tag}dbm_en{en}_high_ghz", high / 1e9)
            figure(f"sweep_{tag}dbm_en{en}_width_pct", width)


BENCHES = {"model": model, "modelsweep": lambda setting: model(setting, powers=True)}
