import sys
from pathlib import Path

import numpy as np
import pytest

from pautherm import model_bench
from pautherm.model_bench import BenchError

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parents[1]

NETLIST = """\
* The cells of bench model
.subckt dvbe_core VDD VSS VBP VBPC ICORR OUTP OUTN
.ends dvbe_core
.subckt icorr_loop VDD VSS VBP VBPC ZX G34 ICORR NC SERVO
.ends icorr_loop
.subckt ptat_bias VDD VSS VBP VBPC ICORR IB1 IB2 IB3
.ends ptat_bias
.subckt integrator_ota VDD VSS INP INN OUTP OUTN IBIAS VCM P1 P1B P2 P2B mult=1
.ends integrator_ota
.subckt comparator VDD VSS INP INN LAT Q QB
.ends comparator
.subckt clock_gen VDD VDDD VSS CLK RST P1 P1B P1D P1DB P2 P2B P2D P2DB LAT RSTH RSTHB CHOP CHOPH CHOPHB
.ends clock_gen
.subckt vcm_buffer VDD VSS VCM IBIAS
.ends vcm_buffer
"""


# DC SWEEP TABLE

def test_sweep_is_read_in_rising_temperature():
    temperature, vout = model_bench.read_sweep(CASES / "model_vout_tt.txt")
    assert temperature.tolist() == list(np.arange(-40.0, 126.0, 5.0))
    assert np.all(np.diff(vout) > 0)
    assert 0.03 < vout[0] < vout[-1] < 0.08


@pytest.mark.parametrize("name, words", [
    ("model_vout_garbled.txt", "cannot read"),
    ("model_vout_short.txt", "expected the 34 temperatures"),
])
def test_damaged_sweep_fails(name, words):
    with pytest.raises(BenchError, match=words):
        model_bench.read_sweep(CASES / name)


def test_sweep_without_its_header_fails(tmp_path):
    table = tmp_path / "vout_sweep.txt"
    table.write_text("\n".join((CASES / "model_vout_tt.txt").read_text().splitlines()[1:]) + "\n")
    with pytest.raises(BenchError, match="header"):
        model_bench.read_sweep(table)


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(BenchError, match="cannot read"):
        model_bench.read_sweep(tmp_path / "vout_sweep.txt")


# NGSPICE OUTPUT

def test_amplifier_log_gives_its_figures():
    text = (CASES / "model_amplifiers_tt.log").read_text()
    assert model_bench.failures(text) == []
    values = model_bench.printed(text, ["offset1_v", "offset2_v", "gain1", "gain2", "ota1_noise_v"], "amplifiers.sp")
    assert 1e3 < values["gain1"] < 1e6 and 1e3 < values["gain2"] < 1e6
    assert abs(values["offset1_v"]) < 1e-6
    assert 1e-6 < values["ota1_noise_v"] < 1e-3


def test_refused_noise_run_is_an_error():
    text = (CASES / "model_amplifiers_failed.log").read_text()
    assert any("not (yet) supported" in line for line in model_bench.failures(text))
    with pytest.raises(BenchError, match="printed no ota1_noise_v"):
        model_bench.printed(text, ["gain1", "gain2", "ota1_noise_v"], "amplifiers.sp")


@pytest.mark.parametrize("text, words", [
    ("gain1 = 9.35e+03\n", "printed no gain2"),
    ("gain1 = 9.35e+03\ngain2 = 9.35e+03\ngain1 = 9.35e+03\n", "twice"),
    ("gain1 = 9.35e+03\ngain2 = nan\n", "gain2 is nan"),
    ("gain1 = 9.35e+03\ngain2 = 9,35e+03\n", "cannot read"),
])
def test_bad_figure_lines_fail(text, words):
    with pytest.raises(BenchError, match=words):
        model_bench.printed(text, ["gain1", "gain2"], "amplifiers.sp")


@pytest.mark.parametrize("line", [
    "Error: measure  balance1  when(WHEN) : out of interval",
    "Warning from checkvalid: vector noise2.onoise_total is not available or has zero length.",
    "Error: Noise simulation is not (yet) supported with 'option KLU'.",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-05, timestep = 1e-21: trouble with node \"xdut.outp\"",
    "tran simulation(s) aborted",
    "Error on line 143 or its substitute:",
])
def test_ngspice_failures_are_found(line):
    assert model_bench.failures(f"Note: Starting dynamic gmin stepping\n{line}\ngain1 = 9.35e+03\n") == [line]


def test_figure_named_error_is_not_a_failure():
    assert model_bench.failures("error_c = 0.25\ntrimmed_error_c = 0.1\n") == []


# RUNNING NGSPICE

def fake_ngspice(folder, output, code=0):
    script = folder / "fake_ngspice.py"
    script.write_text(f"import sys\nprint({output!r})\nsys.exit({code})\n")
    return [sys.executable, str(script)]


def test_ngspice_error_fails_the_run(tmp_path, monkeypatch):
    monkeypatch.setattr(model_bench, "NGSPICE", fake_ngspice(tmp_path, "Error: unknown subckt: xcore vdd 0 dvbe_core"))
    with pytest.raises(BenchError, match="unknown subckt"):
        model_bench.simulate(tmp_path / "core_noise.sp", "deck\n.end\n")
    assert (tmp_path / "core_noise.log").read_text().startswith("Error: unknown subckt")


def test_exit_code_fails_the_run(tmp_path, monkeypatch):
    monkeypatch.setattr(model_bench, "NGSPICE", fake_ngspice(tmp_path, "core_noise_v = 9.9e-05", code=1))
    with pytest.raises(BenchError, match="exited with 1"):
        model_bench.simulate(tmp_path / "core_noise.sp", "deck\n.end\n")


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model_bench, "NGSPICE", [str(tmp_path / "no_ngspice")])
    with pytest.raises(BenchError, match="did not start"):
        model_bench.simulate(tmp_path / "core_noise.sp", "deck\n.end\n")


def test_missing_table_fails_the_sweep(tmp_path, monkeypatch):
    monkeypatch.setattr(model_bench, "NGSPICE", fake_ngspice(tmp_path, "No. of Data Rows : 34"))
    with pytest.raises(BenchError, match="cannot read .*vout_sweep.txt"):
        model_bench.vout_sweep(tmp_path, "header.spice", "cells.spice")


def test_negative_noise_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model_bench, "NGSPICE", fake_ngspice(tmp_path, "core_noise_v = -1.2e-05"))
    with pytest.raises(BenchError, match="noise integral"):
        model_bench.core_noise(tmp_path, "header.spice", "cells.spice")


def test_decks_begin_with_header_and_netlist(tmp_path, monkeypatch):
    monkeypatch.setattr(model_bench, "NGSPICE", fake_ngspice(tmp_path, "core_noise_v = 9.9e-05"))
    assert model_bench.core_noise(tmp_path, "/run/header.spice", "/run/cells.spice") == pytest.approx(9.9e-05)
    lines = (tmp_path / "core_noise.sp").read_text().splitlines()
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert "noise v(outp,outn) vsupply dec 20 1 1g" in lines


# ENVIRONMENT

def test_bench_outside_signoff_fails(monkeypatch, capsys):
    for name in ("DIR", "HEADER", "NETLIST", "TEMP", "VDDD", "SEED"):
        monkeypatch.delenv(f"SIGNOFF_{name}", raising=False)
    assert model_bench.main() == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_bench_fails_on_a_failed_block_run(tmp_path, monkeypatch, capsys):
    (tmp_path / "header.spice").write_text(".temp 27\n")
    (tmp_path / "cells.spice").write_text(NETLIST)
    settings = {"DIR": tmp_path, "HEADER": tmp_path / "header.spice", "NETLIST": tmp_path / "cells.spice", "TEMP": "27", "VDDD": "1.2", "SEED": "3"}
    for name, value in settings.items():
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    monkeypatch.setattr(model_bench, "NGSPICE", fake_ngspice(tmp_path, "dc simulation(s) aborted"))
    assert model_bench.main() == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "vout_sweep.sp" in captured.err and "aborted" in captured.err


# CAPACITORS

def test_capacitor_ratios_of_the_modulator():
    farads = model_bench.capacitors()
    unit = 1.5e-15 * 12.87 ** 2 + 40e-18 * 4 * 12.87
    assert farads["input1"] == pytest.approx(16 * unit)
    assert farads["input1"] / farads["reference1"] == pytest.approx(16)
    assert farads["integrator1"] / farads["reference1"] == pytest.approx(4)
    assert farads["input2"] / farads["integrator2"] == pytest.approx(1)
    assert farads["reference2"] / farads["integrator2"] == pytest.approx(0.5)


def test_capacitor_without_width_fails():
    with pytest.raises(BenchError, match="w, l and m of xref1p"):
        model_bench.capacitors(CASES / "model_modulator_no_width.sp")


def test_missing_capacitor_fails(tmp_path):
    netlist = tmp_path / "sd_modulator.sp"
    netlist.write_text((ROOT / "design" / "sd_modulator.sp").read_text().replace("xint2p ", "xint2x "))
    with pytest.raises(BenchError, match="0 instances named xint2p"):
        model_bench.capacitors(netlist)


@pytest.mark.parametrize("word, value", [("12.87u", 12.87e-6), ("2meg", 2e6), ("1.5e-15", 1.5e-15), ("16", 16.0), ("4pF", 4e-12)])
def test_spice_numbers(word, value):
    assert model_bench.spice_number(word) == pytest.approx(value)


# CONVERSION DECK

def test_conversion_deck_runs_the_bench_on_the_given_cells(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    deck = model_bench.conversion_deck("/run/header.spice", netlist)
    lines = deck.splitlines()
    source = (ROOT / "benches" / "conversion.sp").read_text().replace("$ROOT", str(ROOT)).splitlines()

    assert lines[:3] == [source[0], ".include /run/header.spice", f".include {netlist}"]
    assert not any(line.lstrip().lower().startswith(".include ../") for line in lines)
    for name in ("dvbe_core", "ptat_bias", "icorr_loop", "integrator_ota", "comparator", "clock_gen", "vcm_buffer"):
        assert not any(line.lower().startswith(f".subckt {name} ") for line in lines), name
    for name in ("pautherm", "sd_modulator", "sd_first_integrator", "base_driver"):
        assert sum(line.lower().startswith(f".subckt {name} ") for line in lines) == 1, name

    # the deck's own lines, control section and all, in their order
    position = 0
    for line in source[1:]:
        if not line.startswith(".include"):
            assert line in lines[position:], line
            position = lines.index(line, position) + 1


def test_conversion_deck_with_a_missing_include_fails(tmp_path):
    (tmp_path / "cells.spice").write_text(NETLIST)
    deck = tmp_path / "conversion.sp"
    deck.write_text("title\n.include ../design/nowhere.sp\n.end\n")
    with pytest.raises(BenchError, match="nowhere.sp"):
        model_bench.conversion_deck("header.spice", tmp_path / "cells.spice", deck)


def test_conversion_deck_with_its_own_models_fails(tmp_path):
    (tmp_path / "cells.spice").write_text(NETLIST)
    deck = tmp_path / "conversion.sp"
    deck.write_text("title\n.lib /opt/pdk/cornerMOShv.lib mos_tt\n.end\n")
    with pytest.raises(BenchError, match="SIGNOFF_HEADER"):
        model_bench.conversion_deck("header.spice", tmp_path / "cells.spice", deck)


def test_conversion_deck_without_the_top_level_fails(tmp_path):
    (tmp_path / "cells.spice").write_text(NETLIST)
    deck = tmp_path / "conversion.sp"
    deck.write_text("title\nxdut vdd 0 pautherm\n.end\n")
    with pytest.raises(BenchError, match="defines no pautherm"):
        model_bench.conversion_deck("header.spice", tmp_path / "cells.spice", deck)
