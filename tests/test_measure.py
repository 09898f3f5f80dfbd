# ==============================================================================
# test_measure.py -- worse side, power and code choice on known runs
# ==============================================================================
from pathlib import Path
import shutil
import subprocess

import numpy as np
import pytest

from riolt import benches, measure, netlist, raw, tones

CASES = Path(__file__).parent / "cases"


def simulate_case(folder, name, swaps):
    """Run a case deck from tests/cases with some of its values swapped."""
    deck = (CASES / f"{name}.sp").read_text()
    for old, new in swaps:
        deck = deck.replace(old, new)
    (folder / f"{name}.sp").write_text(deck)
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed, so no raw file can be made")
    subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, check=True, capture_output=True)
    return folder / f"{name}.raw"


def run_case(folder, swap):
    swaps = [("big = 0.30  small = 0.25", "big = 0.25  small = 0.30"),
             ("lead_big = 0.01  lead_small = 0.02", "lead_big = 0.02  lead_small = 0.01")]
    return simulate_case(folder, "two_sides", swaps if swap else [])


@pytest.mark.parametrize("swap", [False, True])
def test_worse_side_in_both_orders(tmp_path, swap):
    result = measure.output(run_case(tmp_path, swap), 8e9, 1e-9, 1.2)
    assert result.lock.locked
    assert result.amplitude == pytest.approx(0.25, rel=1e-3)
    # The side with 0.25 V at 3f carries 20 mV at f: 21.9 dB, the other 29.5 dB.
    assert result.hrr1_db == pytest.approx(21.94, abs=0.05)
    assert result.power == pytest.approx(1.2 * 1.2 / 120, rel=1e-3)


def test_nearest_code_in_both_orders():
    assert benches.nearest_codes({"00": 24.5e9, "01": 23.9e9, "10": 23.1e9})[0] == "01"
    assert benches.nearest_codes({"00": 23.9e9, "01": 24.5e9, "10": 23.1e9})[0] == "00"
    assert benches.nearest_codes({"00": 24.2e9, "01": 23.7e9})[:2] == ["00", "01"]


def test_codes_set_the_trim_pins():
    assert benches.params("10")["trim1"] == 1 and benches.params("10")["trim0"] == 0
    assert benches.params("01")["trim1"] == 0 and benches.params("01")["trim0"] == 1


def test_free_running_frequency_and_swing(tmp_path):
    path = run_case(tmp_path, False)
    frequency, swing = measure.free_running(path, 2e-9)
    assert frequency == pytest.approx(24e9, rel=1e-3)
    phase = np.linspace(0, 2 * np.pi, 100001)
    minus = -0.25 * np.cos(3 * phase) + 0.02 * np.cos(phase)
    assert swing == pytest.approx((minus.max() - minus.min()) / 2, rel=2e-3)


STEPS = [24.60e9, 23.90e9, 22.55e9, 23.20e9]


@pytest.mark.parametrize("order", [STEPS, STEPS[::-1]])
def test_stepped_run_gives_each_code(tmp_path, order):
    swaps = [(f"f{index + 1} = {old / 1e9:.2f}e9", f"f{index + 1} = X{new / 1e9:.2f}e9")
             for index, (old, new) in enumerate(zip(STEPS, order))] + [("= X", "= ")]
    path = simulate_case(tmp_path, "stepped_codes", swaps)
    found = measure.free_windows(path, benches.stepped_windows())
    assert [frequency for frequency, _ in found] == pytest.approx(order, rel=2e-4)
    assert all(swing == pytest.approx(0.15, rel=2e-3) for _, swing in found)


def test_stepped_run_cut_short_fails(tmp_path):
    path = simulate_case(tmp_path, "stepped_codes", [("tran 0.5p 10.5n", "tran 0.5p 9n")])
    with pytest.raises(Exception, match="before its last window"):
        measure.free_windows(path, benches.stepped_windows())


def test_quicker_count_steps_its_windows():
    windows = benches.stepped_windows(benches.COUNT_STEP)
    assert [stop - start for start, stop in windows] == pytest.approx([benches.FREE_WINDOW] * 4)
    assert windows[-1][1] == pytest.approx(benches.TRIM_FIRST + 3 * benches.COUNT_STEP)
    assert float(benches.params("00", step=benches.COUNT_STEP)["dt_trim"]) == pytest.approx(benches.COUNT_STEP)


def test_stepped_codes_follow_the_trim_pins():
    assert benches.STEPPED_CODES[0] == "00"
    steps = [benches.CODES[code] for code in benches.STEPPED_CODES]
    assert sorted(steps) == sorted(benches.CODES.values())
    assert all(sum(a != b for a, b in zip(one, two)) == 1 for one, two in zip(steps, steps[1:]))


# ------------------------------------------------------------------------------
# Highest Vce and base-collector forward bias over units
# ------------------------------------------------------------------------------
def unit_case(folder, swap):
    swaps = [("vce_one = 1.40  vbc_one = 0.30  vce_two = 1.20  vbc_two = 0.45",
              "vce_one = 1.20  vbc_one = 0.45  vce_two = 1.40  vbc_two = 0.30")]
    return simulate_case(folder, "two_units", swaps if swap else [])


@pytest.mark.parametrize("swap", [False, True])
def test_extremes_in_both_orders(tmp_path, swap):
    units = [netlist.Device("xq1", "npn13g2", ["c1", "b1", "e1", "0"], {}),
             netlist.Device("xq2", "npn13g2", ["c2", "b2", "e2", "0"], {})]
    vectors = benches.unit_vectors(units)
    worst, forward = benches.extremes(units, vectors, [("run", unit_case(tmp_path, swap))])
    assert worst[0] == pytest.approx(1.40, abs=2e-3)
    assert forward[0] == pytest.approx(0.45, abs=2e-3)
    assert (worst[1], forward[1]) == (("xq2", "xq1") if swap else ("xq1", "xq2"))


def test_extremes_need_every_node(tmp_path):
    units = [netlist.Device("xq3", "npn13g2", ["c3", "b3", "e3", "0"], {})]
    with pytest.raises(raw.RawError, match=r"v\(b3\)"):
        benches.extremes(units, benches.unit_vectors(units), [("run", unit_case(tmp_path, False))])


# ------------------------------------------------------------------------------
# Lock time
# ------------------------------------------------------------------------------
def lock_result(locked, lock_time):
    return tones.Lock(locked, 2.0 if locked else 400.0, 0.9, np.zeros(128), lock_time, 128)


def test_lock_time_of_a_locked_run():
    assert measure.lock_time_ns(lock_result(True, 1.5e-9), 8e9) == pytest.approx(1.5)


def test_unlocked_run_gives_its_length_and_fails_ten_ns():
    # 128 input periods at 8 GHz, 16 ns after the input
    assert measure.lock_time_ns(lock_result(False, np.inf), 8e9) == pytest.approx(16.0)
    assert measure.lock_time_ns(lock_result(False, np.inf), 4e9) == pytest.approx(32.0)
