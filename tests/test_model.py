# ==============================================================================
# test_model.py -- fits and Verilog-A model of the tripler
# ==============================================================================
from pathlib import Path
import shutil
import subprocess
import types

import numpy as np
import pytest

from riolt import benches, command, model, raw, tones

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
SOURCE = ROOT / "model/riolt_ilft.va"

F_IN = 8e9
F_MIX = 15e9
Q_MIX = 2.5
AMP = 0.45
FINAL = 8

# clamped injection, each term 7 to 90 uA of 3f at AMP
INJECTION = {"a3": 4e-3, "a5": 8e-3, "a7": 1.5e-2, "a9": 3e-2, "m2i": 4e-3, "m2q": -3e-3,
             "m4i": 1e-2, "m4q": 1e-2, "m6i": -3e-2, "m6q": 3e-2}

# tank and pair, none of them at the model's default
TANK = {"l_tank": 440e-12, "g_tank": 1.1e-3, "c_code0": 82e-15, "c_code1": 86.5e-15,
        "c_code2": 91e-15, "c_code3": 96e-15}
PAIR = {"g_lin": 0.2e-3, "g0": 4.5e-3, "i_sat": 0.4e-3, "c_osc": 5e-15}


# ------------------------------------------------------------------------------
# Model build and ngspice runs
# ------------------------------------------------------------------------------
@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    if shutil.which("openvaf") is None:
        pytest.fail("openvaf is not installed, so the Verilog-A model cannot be compiled")
    if not SOURCE.is_file():
        pytest.fail(f"{SOURCE} is missing")
    target = tmp_path_factory.mktemp("osdi") / "riolt_ilft.osdi"
    done = subprocess.run(["openvaf", str(SOURCE), "-o", str(target)], capture_output=True, text=True)
    if done.returncode != 0 or not target.is_file():
        pytest.fail(f"openvaf failed on {SOURCE.name}: {done.stdout}{done.stderr}")
    return target


def spice_init(folder, osdi=None):
    """One ngspice thread, and the compiled model if given."""
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["set num_threads=1"] + ([f"osdi {osdi}"] if osdi else [])
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def need_ngspice():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed, so the model cannot be simulated")


def simulate(folder, name, include, osdi=None):
    """Run a case deck in its own folder, with its include file written from
    the lines given, and return the folder."""
    need_ngspice()
    spice_init(folder, osdi)
    (folder / f"{name}.inc").write_text("\n".join(include) + "\n")
    shutil.copy(CASES / f"{name}.sp", folder)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    fatal = command.FATAL.search(log)
    if done.returncode != 0 or fatal:
        pytest.fail(f"{name}: ngspice failed ({fatal.group(0) if fatal else done.returncode}):\n{log[-2000:]}")
    return folder


def params(values):
    return ".param " + "  ".join(f"{key} = {value:.9g}" for key, value in values.items())


def final_phasor(waves, name, frequency, harmonic):
    """Mean phasor over the final periods, counted from one period in,
    because a run from uic has no point at zero."""
    rows = tones.period_grid(waves.axis, waves[name], frequency, 1 / frequency)
    return complex(tones.phasors(rows[-FINAL:], harmonic).mean())


def crossing(amplitudes, function):
    """Amplitude where a function turns from negative to positive, by bisection."""
    low, high = amplitudes
    assert function(low) < 0 < function(high)
    for _ in range(60):
        middle = np.sqrt(low * high)
        low, high = (middle, high) if function(middle) < 0 else (low, middle)
    return np.sqrt(low * high)


# ------------------------------------------------------------------------------
# Describing function of the pair
# ------------------------------------------------------------------------------
def test_tanh_fundamental_limits():
    small = np.array([1e-4, 1e-3])
    assert model.tanh_fundamental(small) == pytest.approx(small, rel=1e-6)
    assert model.tanh_fundamental(np.array([1e3, 1e5])) == pytest.approx(4 / np.pi, rel=1e-4)
    assert np.all(np.diff(model.tanh_fundamental(np.geomspace(0.01, 100, 50))) > 0)


def describing_function(values, amplitudes, frequency, points=1024):
    """Pair admittance at each amplitude, from the fundamental of its current
    and charge over one period."""
    theta = 2 * np.pi * np.arange(points) / points
    admittances = []
    for amplitude in amplitudes:
        v = amplitude * np.cos(theta)
        current = values["g_lin"] * v - values["i_sat"] * np.tanh(values["g0"] * v / values["i_sat"])
        charge = values.get("c_osc", 0.0) * v + values.get("c_osc2", 0.0) * v ** 3
        first = 2 * np.fft.fft(current + 2j * np.pi * frequency * charge)[1] / points
        admittances.append(first / amplitude)
    return np.array(admittances)


def test_fit_oscillator_recovers_the_pair():
    truth = {"g_lin": 0.3e-3, "g0": 6e-3, "i_sat": 0.8e-3, "c_osc": 12e-15, "c_osc2": -20e-15}
    amplitudes = np.geomspace(0.02, 0.6, 12)
    fits, (c0, c2), rms = model.fit_oscillator(amplitudes, describing_function(truth, amplitudes, model.DF_HZ))
    assert rms < 1e-3
    # The knee is searched on a grid with 1.2 % steps, and g_lin takes up
    # what is left of g0, so g_lin is held to a share of g0.
    assert fits["g0"] == pytest.approx(truth["g0"], rel=0.01)
    assert fits["i_sat"] == pytest.approx(truth["i_sat"], rel=0.01)
    assert fits["g_lin"] == pytest.approx(truth["g_lin"], abs=0.01 * truth["g0"])
    assert c0 == pytest.approx(truth["c_osc"], rel=1e-6, abs=0)
    assert c2 == pytest.approx(truth["c_osc2"], rel=1e-6, abs=0)


def test_oscillator_conductance_matches_the_describing_function():
    amplitudes = [0.01, 0.1, 0.4, 1.0]
    expected = describing_function(PAIR, amplitudes, model.DF_HZ).real
    found = [model.oscillator_conductance(PAIR, amplitude) for amplitude in amplitudes]
    assert found == pytest.approx(expected, rel=1e-4)


def test_fit_oscillator_without_a_tanh_fails():
    amplitudes = np.geomspace(0.02, 0.6, 12)
    with pytest.raises(tones.MeasureError, match="positive i_sat"):
        model.fit_oscillator(amplitudes, 1e-3 - 1e-3 * amplitudes)


# ------------------------------------------------------------------------------
# Injection terms and their fits
# ------------------------------------------------------------------------------
def test_band_pass_at_and_off_the_mode():
    pass_state, quadrature = model.band_pass(16e9, 3, 16e9)
    assert pass_state == pytest.approx(1, abs=1e-12)
    assert abs(quadrature) == pytest.approx(1, abs=1e-12)
    assert np.degrees(np.angle(quadrature / pass_state)) == pytest.approx(-90, abs=1e-9)
    for frequency in (8e9, 24e9, 32e9):
        pass_state, _ = model.band_pass(16e9, 3, frequency)
        detune = frequency / 16e9 - 16e9 / frequency
        assert abs(pass_state) == pytest.approx(1 / np.sqrt(1 + (3 * detune) ** 2), rel=1e-12)


@pytest.mark.parametrize("power, share", [(3, 1 / 4), (5, 5 / 16), (7, 21 / 64), (9, 21 / 64)])
def test_own_terms_at_3f(power, share):
    terms = model.injection_terms(0.6, F_IN, F_MIX, Q_MIX)
    assert terms[model.OWN.index(f"a{power}")] == pytest.approx(share * 0.6 ** power, rel=1e-9)


def test_mixed_terms_at_the_mode():
    # With the mode at 2f, vin^2 passes whole, and vin * (A^2 / 2) cos(2wt)
    # holds A^3 / 4 at 3f. The quadrature lags it by 90 degrees.
    terms = model.injection_terms(0.5, 8e9, 16e9, 3)
    mixed = dict(zip(model.MIXED, terms[len(model.OWN):]))
    assert mixed["m2i"] == pytest.approx(0.5 ** 3 / 4, rel=1e-9)
    assert mixed["m2q"] == pytest.approx(-1j * 0.5 ** 3 / 4, rel=1e-9)


def test_weighted_fit_recovers_real_coefficients():
    rng = np.random.default_rng(7)
    columns = rng.normal(size=(12, 4)) + 1j * rng.normal(size=(12, 4))
    truth = np.array([2.0, -0.5, 0.25, 1e-3])
    targets = columns @ truth
    weights = rng.uniform(0.5, 2.0, 12)
    solution, rms = model.weighted_fit(columns, targets, weights)
    assert solution == pytest.approx(truth, rel=1e-9)
    assert rms < 1e-12

    # a spoiled point with almost no weight leaves the fit alone
    targets[3] += 10
    weights[3] = 1e-9
    solution, _ = model.weighted_fit(columns, targets, weights)
    assert solution == pytest.approx(truth, rel=1e-6)


def test_referred_turns_to_the_input_phase():
    phase = 0.7
    points = [(F_IN, 0.3 * np.exp(1j * phase), 0j, 2e-5 * np.exp(1j * (3 * phase + 0.4)))]
    assert model.referred(points)[0] == pytest.approx(2e-5 * np.exp(0.4j), rel=1e-12)


def synthetic_points(coefficients, a1, turn, rng):
    """Runs at three input frequencies and four drives, with random input
    phases and the currents turned by -turn."""
    points = []
    for f_in in (7.6e9, 8.0e9, 8.5e9):
        for amplitude in (0.14, 0.28, 0.45, 0.9):
            v1 = amplitude * np.exp(1j * rng.uniform(-np.pi, np.pi))
            i3 = model.injection_current(coefficients, amplitude, f_in, F_MIX, Q_MIX)
            points.append((f_in, v1, a1 * v1 * np.exp(-1j * turn),
                           i3 * np.exp(3j * np.angle(v1) - 1j * turn)))
    return points


def test_fit_own_and_fit_state_recover_known_coefficients():
    rng = np.random.default_rng(11)
    own = {"a3": 4e-3, "a5": -6e-3, "a7": 5e-3, "a9": -2e-3}
    mixed = {"m2i": 3e-3, "m2q": -1e-3, "m4i": 2e-3, "m4q": 1.5e-3, "m6i": -1e-3, "m6q": 5e-4}
    turn = np.radians(35)
    own_points = synthetic_points({**own, **dict.fromkeys(model.MIXED, 0.0)}, 1.5e-3, turn, rng)

    fits, found_turn, rms = model.fit_own(own_points, F_MIX, Q_MIX)
    assert found_turn == pytest.approx(turn, abs=1e-9)
    assert rms < 1e-9
    assert fits == pytest.approx({"a1": 1.5e-3, **own}, rel=1e-6)

    points = synthetic_points({**own, **mixed}, 1.5e-3, turn, rng)
    fits, rms = model.fit_state(points, np.abs(model.referred(own_points)), found_turn, F_MIX, Q_MIX)
    assert rms < 1e-9
    assert fits == pytest.approx({**own, **mixed}, rel=1e-5)


def test_injection_parts_split_own_and_mixed():
    own_only = {**INJECTION, **dict.fromkeys(model.MIXED, 0.0)}
    mixed_only = {**INJECTION, **dict.fromkeys(model.OWN, 0.0)}
    own, mixed = model.injection_parts(INJECTION, AMP, F_IN, F_MIX, Q_MIX)
    assert own == pytest.approx(model.injection_current(own_only, AMP, F_IN, F_MIX, Q_MIX), rel=1e-12)
    assert mixed == pytest.approx(model.injection_current(mixed_only, AMP, F_IN, F_MIX, Q_MIX), rel=1e-12)
    assert own + mixed == pytest.approx(model.injection_current(INJECTION, AMP, F_IN, F_MIX, Q_MIX), rel=1e-12)


def test_model_card_holds_every_value():
    values = {**TANK, "f_mix": 15.5e9, "on_m2q": -1.234567891e-3}
    words = model.model_card(values).split()
    assert words[:3] == [".model", "ilft", "riolt_ilft"]
    found = dict(word.split("=") for word in words[3:])
    assert {key: float(value) for key, value in found.items()} == pytest.approx(values, rel=1e-8, abs=0)


# ------------------------------------------------------------------------------
# Model against the injection math
# ------------------------------------------------------------------------------
def clamped(folder, osdi, coefficients, en):
    """Input phasor and 3f clamp current of the model, the current turned
    to the input's phase."""
    include = [model.model_card({"f_mix": F_MIX, "q_mix": Q_MIX, **coefficients}),
               params({"en": en, "amp": AMP, "f_in": F_IN})]
    simulate(folder, "model_inject", include, osdi)
    waves = raw.read(folder / "model_inject.raw", ["vin", "iinj"])
    v1 = final_phasor(waves, "vin", F_IN, 1)
    i1 = final_phasor(waves, "iinj", F_IN, 1)
    i3 = final_phasor(waves, "iinj", F_IN, 3)
    return v1, i1, i3 * np.exp(-3j * np.angle(v1))


def assert_same_current(found, expected):
    assert abs(found) == pytest.approx(abs(expected), rel=0.02)
    assert np.degrees(np.angle(found / expected)) == pytest.approx(0, abs=1)


def test_clamped_current_matches_the_fit_math(tmp_path, osdi):
    v1, _, i3 = clamped(tmp_path, osdi, {f"on_{name}": value for name, value in INJECTION.items()}, 1)
    assert abs(v1) == pytest.approx(AMP, rel=1e-3)
    assert_same_current(i3, model.injection_current(INJECTION, abs(v1), F_IN, F_MIX, Q_MIX))


def test_enhancement_off_takes_the_off_set(tmp_path, osdi):
    # the on set is made large and of the other sign, so a wrong pick is plain
    off = {"a3": 2e-3, "m2i": -3e-3, "m4q": 5e-3}
    coefficients = {f"off_{name}": value for name, value in off.items()}
    coefficients.update({f"on_{name}": -10 * value for name, value in off.items()})
    v1, _, i3 = clamped(tmp_path, osdi, coefficients, 0)
    expected = model.injection_current({**dict.fromkeys(model.OWN + model.MIXED, 0.0), **off},
                                       abs(v1), F_IN, F_MIX, Q_MIX)
    assert_same_current(i3, expected)


@pytest.mark.parametrize("name", model.OWN + model.MIXED)
def test_each_term_alone(tmp_path, osdi, name):
    v1, _, i3 = clamped(tmp_path, osdi, {f"on_{name}": INJECTION[name]}, 1)
    alone = {**dict.fromkeys(model.OWN + model.MIXED, 0.0), name: INJECTION[name]}
    assert_same_current(i3, model.injection_current(alone, abs(v1), F_IN, F_MIX, Q_MIX))


def test_linear_term_flows_into_tp(tmp_path, osdi):
    v1, i1, i3 = clamped(tmp_path, osdi, {"on_a1": 2e-3}, 1)
    assert i1 / v1 == pytest.approx(2e-3, rel=1e-3)
    assert abs(i3) < 1e-9


# ------------------------------------------------------------------------------
# Small-signal tank
# ------------------------------------------------------------------------------
CODES = {"00": 0, "01": 1, "10": 2, "11": 3}


def tank_run(folder, osdi, pair):
    """AC impedance of every code, and the pair's own admittance beside it."""
    values = {**TANK, "g0": 0.0, **pair}
    include = [model.model_card(values), params({"r_osc": 1 / pair["g_lin"], "c_osc": pair["c_osc"]})]
    return simulate(folder, "model_tank", include, osdi)


@pytest.fixture(scope="module")
def tank(tmp_path_factory, osdi):
    return tank_run(tmp_path_factory.mktemp("tank"), osdi, {"g_lin": 0.3e-3, "c_osc": 0.0})


@pytest.mark.parametrize("code", [0, 1, 2, 3])
def test_tank_peaks_at_the_code_resonance(tank, code):
    waves = raw.read(tank / f"model_tank_{code}.raw", ["z"], keep_complex=True)
    frequency, admittance = waves.axis, 1 / waves["z"]
    rising = np.nonzero(np.diff(np.sign(admittance.imag)) > 0)[0]
    assert rising.size == 1
    index = rising[0]
    resonance = np.interp(0, admittance.imag[index:index + 2], frequency[index:index + 2])
    expected = 1 / (2 * np.pi * np.sqrt(TANK["l_tank"] * TANK[f"c_code{code}"]))
    assert resonance == pytest.approx(expected, rel=1e-3)
    assert np.abs(waves["z"]).max() == pytest.approx(1 / (TANK["g_tank"] + 0.3e-3), rel=1e-3)


def test_fit_tank_recovers_the_tank(tmp_path, osdi):
    folder = tank_run(tmp_path, osdi, {"g_lin": 0.3e-3, "c_osc": 8e-15})
    paths = {code: folder / f"model_tank_{number}.raw" for code, number in CODES.items()}
    inductance, loss, capacitances, resonances = model.fit_tank(paths, folder / "model_osc.raw")
    assert inductance == pytest.approx(TANK["l_tank"], rel=1e-4, abs=0)
    assert loss == pytest.approx(TANK["g_tank"], rel=1e-4)
    for code, number in CODES.items():
        assert capacitances[code] == pytest.approx(TANK[f"c_code{number}"], rel=1e-4, abs=0)
        tank_alone = TANK["l_tank"] * TANK[f"c_code{number}"]
        assert resonances[code] == pytest.approx(1 / (2 * np.pi * np.sqrt(tank_alone)), rel=1e-4)


def test_fit_transformer_of_a_known_resonance(tmp_path):
    resistance, inductance, capacitance = 300.0, 1e-9, 96.5e-15
    simulate(tmp_path, "model_xfmr", [params({"r_b": resistance, "l_b": inductance, "c_b": capacitance})])
    centre, quality = model.fit_transformer(tmp_path / "model_xfmr.raw")
    expected = 1 / (2 * np.pi * np.sqrt(inductance * capacitance))
    assert centre == pytest.approx(expected, rel=1e-3)
    assert quality == pytest.approx(resistance / (2 * np.pi * expected * inductance), rel=0.01)


def test_fit_transformer_of_a_broad_resonance(tmp_path):
    resistance, inductance, capacitance = 120.0, 1e-9, 96.5e-15
    simulate(tmp_path, "model_xfmr", [params({"r_b": resistance, "l_b": inductance, "c_b": capacitance})])
    centre, quality = model.fit_transformer(tmp_path / "model_xfmr.raw")
    expected = 1 / (2 * np.pi * np.sqrt(inductance * capacitance))
    assert centre == pytest.approx(expected, rel=1e-3)
    assert quality == pytest.approx(resistance / (2 * np.pi * expected * inductance), rel=0.01)


def test_fit_transformer_without_a_mode_fails(tmp_path):
    # a coil far too large leaves a plain RC roll-off with no mode in the band
    simulate(tmp_path, "model_xfmr", [params({"r_b": 100.0, "l_b": 1e-6, "c_b": 96.5e-15})])
    with pytest.raises(tones.MeasureError):
        model.fit_transformer(tmp_path / "model_xfmr.raw")


# ------------------------------------------------------------------------------
# Pair driven and free-running
# ------------------------------------------------------------------------------
def test_driven_pair_follows_its_describing_function(tmp_path, osdi):
    amplitudes = {"amp1": 0.03, "amp2": 0.1, "amp3": 0.3, "amp4": 0.6}
    include = [model.model_card({**TANK, **PAIR}), params({**amplitudes, "f_drive": model.DF_HZ})]
    simulate(tmp_path, "model_pair", include, osdi)
    names = [f"v(tp{number})" for number in range(1, 5)] + [f"i(v{number})" for number in range(1, 5)]
    waves = raw.read(tmp_path / "model_pair.raw", names)
    omega = 2 * np.pi * model.DF_HZ
    found, expected = [], []
    for number in range(1, 5):
        v1 = final_phasor(waves, f"v(tp{number})", model.DF_HZ, 1)
        # the source's current flows out of tp, against the model's
        found.append(-final_phasor(waves, f"i(v{number})", model.DF_HZ, 1) / v1)
        amplitude = abs(v1)
        capacitance = TANK["c_code1"] + PAIR["c_osc"]
        expected.append(TANK["g_tank"] + model.oscillator_conductance(PAIR, amplitude)
                        + 1j * (omega * capacitance - 1 / (omega * TANK["l_tank"])))
    found, expected = np.array(found), np.array(expected)
    assert found.real == pytest.approx(expected.real, abs=0.002 * PAIR["g0"])
    # The trapezoidal rule warps the C and L currents by 13 uS at this step,
    # the same at every amplitude, so the capacitance is checked by holding
    # its susceptance flat over amplitude.
    assert found.imag - found.imag[0] == pytest.approx(expected.imag - expected.imag[0], abs=2e-6)


def test_free_running_amplitude_and_frequency(tmp_path, osdi):
    values = {**TANK, **PAIR}
    need_ngspice()
    spice_init(tmp_path / "model_free", osdi)
    frequency, swing = model.model_free(types.SimpleNamespace(folder=tmp_path), values, "model")

    amplitude = crossing((1e-3, 5.0), lambda level: values["g_tank"] + model.oscillator_conductance(values, level))
    assert swing == pytest.approx(amplitude, rel=0.10)
    # The tank's third harmonic pulls the frequency a little below the
    # describing function's, so 1 % is allowed.
    nominal = TANK[f"c_code{int(benches.NOMINAL_CODE, 2)}"]
    capacitance = nominal + PAIR["c_osc"]
    assert frequency == pytest.approx(1 / (2 * np.pi * np.sqrt(TANK["l_tank"] * capacitance)), rel=0.01)
