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
PLOTS = ("nonlinearity.png", "trimmed_error.png", "resolution.png")


def spec_folder(tmp_path):
    """Twelve-point VOUT tables from the core law, descending as the sweep writes them, with an extracted core."""
    spec = tmp_path / "spec"
    for name, area_error in RUNS.items():
        folder = spec / "linearity" / name
        folder.mkdir(parents=True)
        vout = model.core_vout(TEMPERATURE, dataclasses.replace(LAW, area_error=area_error))
        (folder / "linearity_vout.txt").write_text("".join(f" {t:.10e}  {v:.10e} \n" for t, v in zip(TEMPERATURE, vout)))
        (folder / "cells.spice").write_text("* The cells of bench linearity\n* dvbe_core, extracted by Magic\n")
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
        (lambda spec: (spec / "linearity/tt_sample_2/linearity_vout.txt").write_text(" 125 0.069\n 110 O.068\n"),
         "expected temperature and VOUT"),
        (lambda spec: (spec / "linearity/fast_hot/cells.spice").unlink(), "cannot tell whether"),
    ],
    ids=["missing_table", "garbled_table", "unknown_view"],
)
def test_damaged_run_fails_and_draws_nothing(tmp_path, capsys, damage, message):
    spec, out = spec_folder(tmp_path), tmp_path / "doc"
    damage(spec)
    assert plots.main([str(spec), "--out", str(out), "--run", "test tables"]) == 1
    assert message in capsys.readouterr().err
    assert not any((out / name).exists() for name in PLOTS)
