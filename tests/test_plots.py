import dataclasses
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from PIL import Image

from pautherm import model, plots

ROOT = Path(__file__).resolve().parents[1]
TEMPERATURE = np.arange(125.0, -41.0, -15.0)
LAW = model.CoreLaw(nf0=1.0, tnf=1.5e-4, vaf_v=140.8, var_v=4.617, r3_over_r1=9.5, icorr_fraction=0.10)
RUNS = {"tt": 0.0, "slow_cold": 0.01, "fast_hot": -0.01, "tt_sample_1": 0.03, "tt_sample_2": -0.04}
CORNER_TEMPERATURES = {"slow_cold": -40.0, "fast_hot": 125.0}
SWEEP = np.arange(125.0, -41.0, -5.0)
BENCH_LOG = """trimmed_error_c = -0.08
resolution_mk = 27.1
core_noise_uv = 96.3
ota1_noise_uv = 54.9
ota1_gain_db = 81.9
ota2_gain_db = 81.9
ota1_offset_mv = 0.5
ota2_offset_mv = -0.2
input_ratio = 16
"""
PLOTS = ("nonlinearity.png", "trimmed_error.png", "resolution.png")


def spec_folder(tmp_path):
    """Linearity and model bench runs with VOUT from the core law, descending as the sweeps write them, on an extracted core."""
    spec = tmp_path / "spec"
    for name, area_error in RUNS.items():
        law = dataclasses.replace(LAW, area_error=area_error)
        folder = spec / "linearity" / name
        folder.mkdir(parents=True)
        vout = model.core_vout(TEMPERATURE, law)
        (folder / "linearity_vout.txt").write_text("".join(f" {t:.10e}  {v:.10e} \n" for t, v in zip(TEMPERATURE, vout)))
        (folder / "cells.spice").write_text("* The cells of bench linearity\n* dvbe_core, extracted by Magic\n")

        folder = spec / "model" / name
        folder.mkdir(parents=True)
        vout = model.core_vout(SWEEP, law)
        (folder / "vout_sweep.txt").write_text(" temp-sweep vout\n" + "".join(f" {t:.10e}  {v:.10e} \n" for t, v in zip(SWEEP, vout)))
        (folder / "command.log").write_text(BENCH_LOG)
        (folder / "header.spice").write_text(f"* {name}\n.temp {CORNER_TEMPERATURES.get(name, 27.0)}\n.param vdd=3.3\n")
        (folder / "cells.spice").write_text("* The cells of bench model\n* dvbe_core, extracted by Magic\n")
    return spec


def test_three_plots_appear(tmp_path):
    spec, out = spec_folder(tmp_path), tmp_path / "doc"
    command = [sys.executable, "-m", "pautherm.plots", str(spec), "--out", str(out), "--run", "test tables"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr
    for name in PLOTS:
        path = out / name
        assert path.stat().st_size < 100_000
        with Image.open(path) as picture:
            assert picture.format == "PNG"
            assert picture.size == (700, 450)
            assert picture.info["Source"] == "test tables"


@pytest.mark.parametrize(
    "damage, message",
    [
        (lambda spec: (spec / "linearity/slow_cold/linearity_vout.txt").unlink(), "cannot read"),
        (lambda spec: (spec / "linearity/fast_hot/linearity_vout.txt").write_text(" 125 0.069\n 110 O.068\n"),
         "expected temperature and VOUT"),
        (lambda spec: (spec / "linearity/fast_hot/cells.spice").unlink(), "cannot tell whether"),
        (lambda spec: (spec / "model/fast_hot/command.log").write_text(BENCH_LOG.replace("ota1_noise_uv = 54.9\n", "")),
         "printed no ota1_noise_uv"),
        (lambda spec: (spec / "model/tt_sample_2/command.log").write_text(BENCH_LOG.replace("81.9", "8l.9", 1)),
         "cannot read the line"),
        (lambda spec: (spec / "model/slow_cold/header.spice").write_text("* slow_cold\n"), "0 .temp lines"),
        (lambda spec: (spec / "model/tt_sample_1/vout_sweep.txt").unlink(), "cannot read"),
    ],
    ids=["missing_table", "garbled_table", "unknown_view", "missing_figure", "garbled_figure", "no_temperature",
         "missing_sweep"],
)
def test_damaged_run_fails_and_draws_nothing(tmp_path, capsys, damage, message):
    spec, out = spec_folder(tmp_path), tmp_path / "doc"
    damage(spec)
    assert plots.main([str(spec), "--out", str(out), "--run", "test tables"]) == 1
    assert message in capsys.readouterr().err
    assert not any((out / name).exists() for name in PLOTS)
