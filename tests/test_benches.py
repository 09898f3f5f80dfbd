# ==============================================================================
# test_benches.py -- lock edge search and input power
# ==============================================================================
import pytest

from riolt import benches

CENTRE = 8.0e9


def window(low, high, calls):
    """A locked() that locks from low to high times the centre and records
    every frequency that it was asked."""
    def locked(name, f_in):
        calls.append((name, f_in))
        return low * CENTRE <= f_in <= high * CENTRE
    return locked


# ------------------------------------------------------------------------------
# Edge search
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("side, edge", [(+1, 1.043), (-1, 0.962)])
def test_edge_lands_inside_within_one_step(side, edge):
    calls = []
    found = benches.edge(window(0.962, 1.043, calls), CENTRE, side, "range")
    step = benches.BRACKET * CENTRE / 2 ** benches.STEPS
    assert (found - edge * CENTRE) * side <= 0
    assert abs(found - edge * CENTRE) < step
    assert len(calls) == benches.STEPS + 1
    assert calls[0] == ("range_0", CENTRE)


def test_unequal_edges_in_both_orders():
    calls = []
    high = benches.edge(window(0.99, 1.05, calls), CENTRE, +1, "high")
    low = benches.edge(window(0.99, 1.05, calls), CENTRE, -1, "low")
    assert high > CENTRE * 1.04 and low < CENTRE * 0.995
    assert high - CENTRE > CENTRE - low


def test_unlocked_centre_gives_no_width(capsys):
    calls = []
    assert benches.edge(window(1.01, 1.02, calls), CENTRE, +1, "range") == CENTRE
    assert len(calls) == 1
    assert "does not lock" in capsys.readouterr().out


def test_edge_beyond_the_bracket_is_noted(capsys):
    found = benches.edge(window(0.5, 1.5, []), CENTRE, +1, "range")
    assert found > CENTRE * (1 + benches.BRACKET * 0.99)
    assert "beyond the bracket" in capsys.readouterr().out


# ------------------------------------------------------------------------------
# Input power
# ------------------------------------------------------------------------------
def test_amplitude_follows_available_power():
    # 0 dBm available from 50 ohm a side: 0.447 V EMF, which puts 1 mW into
    # the 100 ohm termination
    assert benches.amplitude(0) == pytest.approx(0.447, rel=1e-12)
    assert benches.amplitude(6) == pytest.approx(0.447 * 1.9953, rel=1e-4)
    assert benches.amplitude(-10) == pytest.approx(0.447 / 3.1623, rel=1e-4)
    assert (2 * benches.amplitude(0)) ** 2 / (8 * 100) == pytest.approx(1e-3, rel=2e-3)


def test_lock_ranges_give_each_en_state_its_own_edges():
    windows = {1: (0.95, 1.03), 0: (0.995, 1.002)}
    names = []

    def locked_for(en):
        low, high = windows[en]

        def locked(name, f_in):
            names.append(name)
            return low * CENTRE <= f_in <= high * CENTRE
        return locked

    ranges = benches.lock_ranges(locked_for, CENTRE, "range")
    step = benches.BRACKET * CENTRE / 2 ** benches.STEPS
    for en, (low, high) in windows.items():
        found_low, found_high, width = ranges[en]
        assert abs(found_low - low * CENTRE) < step and abs(found_high - high * CENTRE) < step
        assert width == pytest.approx((found_high - found_low) / ((found_high + found_low) / 2) * 100)
    assert ranges[1][2] > 10 * ranges[0][2]
    assert {"range_en1_high_0", "range_en1_low_0", "range_en0_high_0", "range_en0_low_0"} <= set(names)


def test_one_simulator_at_a_time_finds_the_same_edges(monkeypatch):
    monkeypatch.setenv("RIOLT_JOBS", "1")
    assert benches.command.pool_size() == 1

    def locked_for(en):
        return window(0.95, 1.03, []) if en else window(0.995, 1.002, [])
    assert benches.lock_ranges(locked_for, CENTRE, "range")[1][2] == pytest.approx(
        (1.03 - 0.95) / ((1.03 + 0.95) / 2) * 100, abs=0.5)
