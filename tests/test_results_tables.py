"""Results table tests: a figure that is missing stops the script."""

import pytest

from scripts import results_tables


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(SystemExit):
        results_tables.values(tmp_path / "values.csv")


def test_values_are_read_by_row(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ngain,tt,16.7,dB,schematic\ngain,ss_cold,14.8,dB,schematic\n")
    assert results_tables.values(path) == {"gain": [("tt", 16.7), ("ss_cold", 14.8)]}


def test_row_missing_from_the_run_fails():
    rows = results_tables.specs("signoff/robdrv.toml")
    with pytest.raises(SystemExit):
        results_tables.table_rows(rows, {"gain": [("tt", 16.7)]}, set())


def full_table():
    return {name: [(corner, 1.0) for corner in results_tables.CORNERS] for name, _ in results_tables.ROWS}


def test_corner_missing_from_a_row_fails():
    rows = results_tables.specs("signoff/robdrv.toml")
    table = full_table()
    table["gain"] = [("tt", 16.7)]
    with pytest.raises(SystemExit, match="gain has no figure at ss_cold"):
        results_tables.table_rows(rows, table, set())


def test_every_line_has_a_cell_for_each_corner():
    rows = results_tables.specs("signoff/robdrv.toml")
    lines = results_tables.table_rows(rows, full_table(), set())
    assert lines and all(len(line) == len(results_tables.CORNERS) + 3 for line in lines)


@pytest.mark.parametrize("writer", [results_tables.rst_table, results_tables.md_table])
def test_a_line_short_of_its_header_fails(writer):
    with pytest.raises(SystemExit, match="has 2 cells against 3"):
        writer(["row", "tt", "status"], [["gain", "16.7", "met"], ["imd3", "met"]])


def test_unreadable_bench_log_fails(tmp_path):
    with pytest.raises(SystemExit):
        results_tables.bench_figures(tmp_path, "ac", "tt", ["iref_ua"])
