# ==============================================================================
# test_raw.py -- raw file reader on good, cut and garbled files
# ==============================================================================
from pathlib import Path
import shutil
import subprocess

import numpy as np
import pytest

from riolt import measure, raw

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def step_raw(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed, so no raw file can be made")
    folder = tmp_path_factory.mktemp("rc")
    shutil.copy(CASES / "rc_step.sp", folder)
    subprocess.run(["ngspice", "-b", "rc_step.sp"], cwd=folder, check=True, capture_output=True)
    return folder / "rc_step.raw"


def test_reads_an_rc_step(step_raw):
    waves = raw.read(step_raw, ["v(out)", "v(in)"])
    at_tau = np.interp(1e-9, waves.axis, waves["v(out)"])
    assert at_tau == pytest.approx(1 - np.exp(-1 + 0.0005), abs=0.01)
    assert waves["V(IN)"][-1] == pytest.approx(1.0)


def test_missing_trace_fails(step_raw):
    with pytest.raises(raw.RawError, match="no trace|v\\(nothere\\)"):
        raw.read(step_raw, ["v(nothere)"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(raw.RawError, match="no such raw file"):
        raw.read(tmp_path / "absent.raw", ["v(out)"])


def test_cut_file_fails(step_raw, tmp_path):
    data = step_raw.read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(data[: len(data) - 100])
    with pytest.raises(raw.RawError, match="cut short"):
        raw.read(cut, ["v(out)"])


def test_garbled_header_fails(step_raw, tmp_path):
    data = step_raw.read_bytes()
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(data.replace(b"No. Points:", b"No. Pts:??"))
    with pytest.raises(raw.RawError, match="No. Points"):
        raw.read(garbled, ["v(out)"])


def test_text_that_is_no_raw_file_fails(tmp_path):
    text = tmp_path / "notes.raw"
    text.write_text("this is a log, not a raw file\n")
    with pytest.raises(raw.RawError, match="not an ngspice raw file"):
        raw.read(text, ["v(out)"])


def test_non_finite_data_fails(step_raw, tmp_path):
    data = bytearray(step_raw.read_bytes())
    start = data.find(b"Binary:\n") + len(b"Binary:\n")
    # The third double of the first point is v(out); make it NaN.
    data[start + 16:start + 24] = np.array([np.nan]).tobytes()
    broken = tmp_path / "nan.raw"
    broken.write_bytes(bytes(data))
    with pytest.raises(raw.RawError, match="non-finite"):
        raw.read(broken, ["v(out)"])


def test_settings_file(tmp_path):
    good = tmp_path / "bench.txt"
    good.write_text("f_in = 8E+09\nt_on = 3e-9\n")
    assert measure.read_settings(good) == {"f_in": 8e9, "t_on": 3e-9}
    bad = tmp_path / "bad.txt"
    bad.write_text("f_in = eight\n")
    with pytest.raises(raw.RawError, match="unreadable"):
        measure.read_settings(bad)
    with pytest.raises(raw.RawError, match="no bench settings"):
        measure.read_settings(tmp_path / "none.txt")
