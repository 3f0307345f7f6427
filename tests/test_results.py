from pautherm import results

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| conversion | -2 .. 2 | 0.4 | C | tt | 0.1 | 0.4 | met |
| nonlinearity | -75 .. 75 | 22 | mK | slow_cold | -9 | 22 | met |
"""
VALUES = """row,where,value,unit,netlist
conversion,tt,0.4,C,schematic
nonlinearity,slow_cold,22,mK,schematic
"""


def setup(tmp_path, table=TABLE):
    (tmp_path / "table.md").write_text(table)
    (tmp_path / "values.csv").write_text(VALUES)
    readme = tmp_path / "README.md"
    readme.write_text(f"# title\n\n{results.BEGIN}\nstale table\n{results.END}\n\nrest\n")
    return readme


def test_table_replaces_the_marked_part(tmp_path):
    readme = setup(tmp_path)
    assert results.main([str(tmp_path), "--run", "signoff run X", "--readme", str(readme), "--limits", ""]) == 0
    text = readme.read_text()
    assert "stale table" not in text and text.endswith("rest\n")
    assert "| conversion | -2 .. 2 | 0.4 | C | tt | 0.1 | 0.4 | met | schematic |" in text
    assert "From `signoff run X`." in text


def test_descriptions_are_mapped_to_row_names(tmp_path):
    readme = setup(tmp_path, table=TABLE.replace("| conversion |", "| Error of one conversion |"))
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "conversion"\nabout = "Error of one conversion"\n')
    assert results.main([str(tmp_path), "--run", "X", "--readme", str(readme), "--limits", str(limits)]) == 0
    assert "| Error of one conversion | -2 .. 2 | 0.4 | C | tt | 0.1 | 0.4 | met | schematic |" in readme.read_text()


def test_own_rows_are_mapped_from_the_configuration(tmp_path):
    readme = setup(tmp_path, table=TABLE.replace("| conversion |", "| Error of one conversion |"))
    config = tmp_path / "config.toml"
    config.write_text('[[spec]]\nname = "conversion"\nabout = "Error of one conversion"\n')
    arguments = ["--readme", str(readme), "--limits", "", "--config", str(config)]
    assert results.main([str(tmp_path), "--run", "X", *arguments]) == 0
    assert "| Error of one conversion | -2 .. 2 | 0.4 | C | tt | 0.1 | 0.4 | met | schematic |" in readme.read_text()


def test_garbled_limits_fail(tmp_path):
    readme = setup(tmp_path)
    limits = tmp_path / "limits.toml"
    limits.write_text("[[spec]\nname = ")
    assert results.main([str(tmp_path), "--run", "X", "--readme", str(readme), "--limits", str(limits)]) == 1


def test_empty_table_fails(tmp_path):
    readme = setup(tmp_path, table="| Row | Limit |\n|---|---|\n")
    assert results.main([str(tmp_path), "--run", "X", "--readme", str(readme), "--limits", ""]) == 1
    assert "stale table" in readme.read_text()


def test_missing_markers_fail(tmp_path):
    readme = setup(tmp_path)
    readme.write_text("# title\n")
    assert results.main([str(tmp_path), "--run", "X", "--readme", str(readme), "--limits", ""]) == 1


def test_benches_on_a_drawn_cell_name_its_extraction(tmp_path):
    readme = setup(tmp_path)
    (tmp_path / "signoff").mkdir()
    (tmp_path / "benches").mkdir()
    (tmp_path / "design").mkdir()
    (tmp_path / "design" / "top.sp").write_text("xcore a b core\n")
    (tmp_path / "benches" / "conversion.sp").write_text("title\n.include ../design/top.sp\n")
    (tmp_path / "benches" / "other.sp").write_text("title\nxblock a b block\n")
    config = tmp_path / "signoff" / "config.toml"
    config.write_text(
        '[[cell]]\nname = "core"\nlayout = "core.gds"\n'
        '[[bench]]\nname = "conversion"\ndeck = "benches/conversion.sp"\n'
        '[[bench]]\nname = "other"\ndeck = "benches/other.sp"\n'
        '[[bench]]\nname = "model"\ncommand = "python3 -m model"\ncell = ["core", "block"]\n'
        '[[spec]]\nname = "conversion"\nfigure = "conversion.error_c"\n'
        '[[spec]]\nname = "nonlinearity"\nfigure = "other.nonlinearity_mk"\n'
    )
    arguments = ["--readme", str(readme), "--limits", "", "--config", str(config)]
    assert results.main([str(tmp_path), "--run", "X", *arguments]) == 0
    text = readme.read_text()
    assert "| 0.1 | 0.4 | met | core extracted, other blocks schematic |" in text
    assert "| -9 | 22 | met | schematic |" in text


def test_rst_copy_is_a_csv_table(tmp_path):
    readme = setup(tmp_path)
    sheet = tmp_path / "sheet.rst"
    sheet.write_text(f"Sheet\n=====\n\n{results.RST_BEGIN}\nstale\n{results.RST_END}\n\nrest\n")
    arguments = ["--readme", str(readme), "--limits", "", "--rst", str(sheet)]
    assert results.main([str(tmp_path), "--run", "signoff run X", *arguments]) == 0
    text = sheet.read_text()
    assert "stale" not in text and text.endswith("rest\n")
    assert ".. csv-table::" in text and "From ``signoff run X``." in text
    assert '   "conversion", "-2 .. 2", "0.4", "C", "tt", "0.1", "0.4", "met", "schematic"' in text


def test_rst_without_markers_fails(tmp_path):
    readme = setup(tmp_path)
    sheet = tmp_path / "sheet.rst"
    sheet.write_text("Sheet\n")
    arguments = ["--readme", str(readme), "--limits", "", "--rst", str(sheet)]
    assert results.main([str(tmp_path), "--run", "X", *arguments]) == 1


def test_command_bench_on_a_drawn_cell_names_its_extraction(tmp_path):
    (tmp_path / "signoff").mkdir()
    config = tmp_path / "signoff" / "config.toml"
    config.write_text(
        '[[cell]]\nname = "core"\nlayout = "core.gds"\n'
        '[[bench]]\nname = "model"\ncommand = "python3 -m model"\ncell = ["core", "block"]\n'
        '[[bench]]\nname = "logic"\ncommand = "python3 -m logic"\n'
    )
    assert results.drawn_benches(config) == {"model": ["core"]}
