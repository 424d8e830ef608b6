#-------------------------------------------------------------------------------
# test_spectrum.py  tone amplitudes and THD on known waveforms
#-------------------------------------------------------------------------------
import numpy as np
import pytest

from clutchbiquad.spectrum import WaveformError, read_columns, thd_db, tones


def test_two_tones_and_dc():
    time = np.linspace(0, 2e-6, 8001)
    value = 0.75 + 0.05 * np.sin(2 * np.pi * 1e6 * time) + 0.01 * np.cos(2 * np.pi * 60e6 * time)
    amplitude = tones(time, value, [1e6, 60e6])
    assert amplitude == pytest.approx([0.05, 0.01], rel=1e-6)


def test_amplitudes_keep_their_order():
    time = np.linspace(0, 2e-6, 8001)
    value = 0.02 * np.sin(2 * np.pi * 1e6 * time) + 0.04 * np.sin(2 * np.pi * 3e6 * time)
    assert tones(time, value, [1e6, 3e6]) == pytest.approx([0.02, 0.04], rel=1e-6)
    assert tones(time, value, [3e6, 1e6]) == pytest.approx([0.04, 0.02], rel=1e-6)


def test_uneven_sampling():
    rng = np.random.default_rng(7)
    time = np.sort(rng.uniform(0, 3e-6, 6000))
    value = 0.05 * np.sin(2 * np.pi * 1e6 * time + 0.3)
    assert tones(time, value, [1e6])[0] == pytest.approx(0.05, rel=1e-6)


def test_thd_of_known_harmonics():
    time = np.linspace(0, 5e-6, 20001)
    value = (0.05 * np.sin(2 * np.pi * 1e6 * time)
             + 0.0005 * np.sin(2 * np.pi * 2e6 * time)
             + 0.0005 * np.sin(2 * np.pi * 3e6 * time))
    assert thd_db(time, value, 1e6) == pytest.approx(20 * np.log10(np.sqrt(2) / 100), abs=0.01)


def test_thd_sees_a_factor_of_two():
    time = np.linspace(0, 5e-6, 20001)
    small = 0.05 * np.sin(2 * np.pi * 1e6 * time) + 0.0005 * np.sin(2 * np.pi * 3e6 * time)
    large = 0.05 * np.sin(2 * np.pi * 1e6 * time) + 0.001 * np.sin(2 * np.pi * 3e6 * time)
    assert thd_db(time, large, 1e6) - thd_db(time, small, 1e6) == pytest.approx(6.02, abs=0.01)


def test_window_of_one_period_from_simulator_times():
    # wrdata prints 3.0e-6 and 4.0e-6, whose difference rounds below 1 us
    time = np.linspace(3.0e-6, 4.0e-6, 2001)
    assert (time[-1] - time[0]) * 1e6 < 1
    value = 0.05 * np.sin(2 * np.pi * 1e6 * time)
    assert tones(time, value, [1e6])[0] == pytest.approx(0.05, rel=1e-6)


@pytest.mark.parametrize("bad_time", [
    np.linspace(0, 0.5e-6, 100),          # shorter than one period
    np.linspace(0, 2e-6, 6),              # too few samples
    np.linspace(2e-6, 0, 1000),           # running backwards
])
def test_bad_windows_fail(bad_time):
    with pytest.raises(WaveformError):
        tones(bad_time, np.sin(2 * np.pi * 1e6 * bad_time), [1e6])


def test_nan_fails():
    time = np.linspace(0, 2e-6, 1000)
    value = np.sin(2 * np.pi * 1e6 * time)
    value[10] = np.nan
    with pytest.raises(WaveformError, match="NaN"):
        tones(time, value, [1e6])


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(WaveformError):
        read_columns(tmp_path / "absent.dat")
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("0 0.75\n1e-9 not-a-number\n")
    with pytest.raises(WaveformError):
        read_columns(garbled)
    odd = tmp_path / "odd.dat"
    odd.write_text("0 0.75 0\n1e-9 0.76 1e-9\n")
    with pytest.raises(WaveformError):
        read_columns(odd)
