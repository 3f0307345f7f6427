import numpy as np
import pytest

from pautherm import offset, reading
from pautherm.fit_map import INPUT_RATIO, VREF

MAP = [-272.4880357126754, 858.752294328597, 1.1668607258384933]


def _table(folder, temperature, vout):
    path = folder / "linearity_vout.txt"
    path.write_text(" temp-sweep vout\n" + "".join(f" {t:.6e} {v:.9e}\n" for t, v in zip(temperature, vout)))
    return path


def _vout_for(temperature):
    # invert the map for each temperature
    c0, c1, c2 = MAP
    x = (-c1 + np.sqrt(c1 * c1 - 4 * c2 * (c0 - temperature))) / (2 * c2)
    return x * VREF / INPUT_RATIO


def test_die_on_the_map_reads_zero():
    temperature = np.arange(-40, 126, 5.0)
    assert offset.untrimmed_error(temperature, _vout_for(temperature), MAP) == pytest.approx(0, abs=2e-3)


def test_vout_shift_reads_as_its_temperature():
    temperature = np.arange(-40, 126, 5.0)
    shift = 100e-6
    error = offset.untrimmed_error(temperature, _vout_for(temperature) + shift, MAP)
    x = INPUT_RATIO * _vout_for(27.0) / VREF
    assert error == pytest.approx(reading.slope(x, MAP) * INPUT_RATIO * shift / VREF, rel=0.01)


def test_run_folder_prints_the_figure(tmp_path, capsys):
    temperature = np.arange(-40, 126, 5.0)
    _table(tmp_path, temperature, _vout_for(temperature) + 50e-6)
    assert offset.main([str(tmp_path)]) == 0
    assert capsys.readouterr().out.startswith("untrimmed_error_27c_c = ")


def test_downward_sweep_reads_as_upward(tmp_path, capsys):
    temperature = np.arange(-40, 126, 5.0)
    _table(tmp_path, temperature[::-1], (_vout_for(temperature) + 50e-6)[::-1])
    assert offset.main([str(tmp_path)]) == 0
    downward = capsys.readouterr().out
    _table(tmp_path, temperature, _vout_for(temperature) + 50e-6)
    assert offset.main([str(tmp_path)]) == 0
    assert capsys.readouterr().out == downward


def test_missing_table_fails(tmp_path):
    assert offset.main([str(tmp_path)]) == 1


def test_garbled_table_fails(tmp_path):
    (tmp_path / "linearity_vout.txt").write_text(" temp-sweep vout\n -40 0.04\n -35 O.041\n")
    assert offset.main([str(tmp_path)]) == 1
