import json

import numpy as np
import pytest

from pautherm import fit_map, reading


def test_quadratic_law_is_recovered(tmp_path):
    temperature = np.arange(-40, 126, 5.0)
    x = 0.28 + 0.00127 * (temperature + 40) + 2e-7 * (temperature + 40) ** 2
    vout = x * fit_map.VREF / fit_map.INPUT_RATIO
    table = tmp_path / "vout.txt"
    table.write_text(" temp-sweep vout\n" + "".join(f" {t:.6e} {v:.9e}\n" for t, v in zip(temperature, vout)))
    output = tmp_path / "map.json"
    assert fit_map.main([str(table), "--run", "test", "--output", str(output)]) == 0
    coefficients = json.loads(output.read_text())["coefficients"]
    assert reading.temperature(x, coefficients) == pytest.approx(temperature, abs=0.05)
    assert reading.temperature(0.36, coefficients) > reading.temperature(0.35, coefficients)


def test_table_without_header_is_read(tmp_path):
    table = tmp_path / "vout.txt"
    table.write_text("".join(f" {t:.6e} {1e-3 + 179e-6 * t:.9e}\n" for t in range(-40, 130, 5)))
    temperature, vout = fit_map.read_vout(table)
    assert temperature[0] == -40 and len(vout) == 34


def test_downward_sweep_is_sorted(tmp_path):
    table = tmp_path / "vout.txt"
    table.write_text(" temp-sweep vout\n" + "".join(f" {t:.6e} {1e-3 + 179e-6 * t:.9e}\n" for t in range(125, -45, -5)))
    temperature, vout = fit_map.read_vout(table)
    assert temperature[0] == -40 and temperature[-1] == 125
    assert vout == pytest.approx(1e-3 + 179e-6 * temperature)


def test_garbled_table_fails(tmp_path):
    table = tmp_path / "vout.txt"
    table.write_text(" temp-sweep vout\n -40 0.04\n -35 O.041\n")
    assert fit_map.main([str(table), "--run", "test", "--output", str(tmp_path / "map.json")]) == 1
    assert not (tmp_path / "map.json").exists()


def test_missing_table_fails(tmp_path):
    assert fit_map.main([str(tmp_path / "none.txt"), "--run", "test", "--output", str(tmp_path / "m.json")]) == 1
