"""Reading the bench outputs that the datasheet plots are drawn from."""

import numpy as np
import pytest

from jabtick import plots
from jabtick.corner import BenchError


def test_tuning_table_from_a_bench_log(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("# vco bench\n# band  0:  7.100  6.900  6.700 GHz\n"
                   "# band  1:  6.900  6.700  6.500 GHz\n# gain band  1:  6.900  6.800  6.700  6.600  6.500 GHz\n"
                   "low_ghz = 6.5\n")
    table = plots.read_tuning(log)
    assert table.shape == (2, 3)
    assert table[1, 2] == pytest.approx(6.5) and table[0, 0] == pytest.approx(7.1)


@pytest.mark.parametrize("text", ["", "# band  1:  6.9 6.7 6.5 GHz\n", "# band  0:  6.9 6.8 GHz\n",
                                  "# band  0:  6.9 6.8 6.7 6.6 6.5 GHz\n"])
def test_tuning_table_refuses_a_gap_or_a_short_row(tmp_path, text):
    log = tmp_path / "command.log"
    log.write_text(text)
    with pytest.raises(BenchError):
        plots.read_tuning(log)


def test_lock_transient_round_trip(tmp_path):
    path = tmp_path / "lock_transient.csv"
    rows = "\n".join(f"{k * 4e-9:.6e},{200e-12 * 0.9 ** k:.6e},0.35" for k in range(20))
    path.write_text("time_s,phase_error_s,vctrl_v\n" + rows + "\n")
    time, error, vctrl = plots.read_transient(path)
    assert time[3] == pytest.approx(12e-9) and error[0] == pytest.approx(200e-12) and np.all(vctrl == 0.35)
    path.write_text("time_s,phase_error_s,vctrl_v\n1,2\n")
    with pytest.raises(BenchError):
        plots.read_transient(path)
    with pytest.raises(BenchError):
        plots.read_transient(tmp_path / "absent.csv")


def test_phase_noise_round_trip(tmp_path):
    from jabtick.model import noise

    path = tmp_path / "phase_noise.csv"
    frequencies = np.geomspace(1e4, 1e8, 20)
    spectra = {"ring": 1e-30 / frequencies ** 2 * 1e12, "edge": np.full(20, 1e-32)}
    noise.write_spectra(path, frequencies, spectra, 6.45e9)
    read, levels = plots.read_phase_noise(path)
    assert list(levels) == ["ring", "edge", "total"]
    expected = 10 * np.log10((2 * np.pi * 6.45e9) ** 2 * 1e-32 / 2)
    assert levels["edge"][0] == pytest.approx(expected, abs=1e-4)
    assert np.all(levels["total"] >= levels["ring"]) and read[-1] == pytest.approx(1e8)
    path.write_text("frequency_hz,total\n1,2\n")
    with pytest.raises(BenchError):
        plots.read_phase_noise(path)
    with pytest.raises(BenchError):
        plots.read_phase_noise(tmp_path / "absent.csv")
