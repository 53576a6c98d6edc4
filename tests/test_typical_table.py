"""Typical table tests."""

import os
import re

import pytest

from scripts import typical_table

LIMITS = """
[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 12
unit = "dB"
about = "small-signal gain at 500 MHz"

[[spec]]
name = "band_high_stretch"
figure = "ac.f_high_mhz"
min = 1500
stretch = true
unit = "MHz"

[[spec]]
name = "load_benefit"
figure = "loadbenefit.improvement_db"
min = 3
unit = "dB"
about = "IMD3 without the active load less IMD3 with it"

[[spec]]
name = "imd3_mismatch"
figure = "loadbenefit.imd3_load_dbc"
max = -36
samples = 30
"""

HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"

# tables in the form that signoff sim writes
AC_MET = HEADER + (
    "| small-signal gain at 500 MHz | at least 12 | 21.295 | dB | tt | 21.295 | 21.295 | met on the schematic |\n"
    "| band_high_stretch | at least 1500 | 1377.1 | MHz | tt | 1377.1 | 1377.1 | missed on the schematic (stretch) |\n")
AC_VALUES = ("row,where,value,unit,netlist\ngain,tt,21.29529,dB,schematic\n"
             "band_high_stretch,tt,1377.1,MHz,schematic\n")
AC_NOT_MEASURED = HEADER + (
    "| small-signal gain at 500 MHz | at least 12 |  | dB |  |  |  | not measured |\n"
    "| band_high_stretch | at least 1500 |  | MHz |  |  |  | not measured (stretch) |\n")
LOAD_MISSED = HEADER + (
    "| IMD3 without the active load less IMD3 with it | at least 3 | -6.957 | dB | tt temp=-40 vdd=1.08 "
    "| -6.957 | -0.511 | missed on the schematic |\n")
LOAD_VALUES = ("row,where,value,unit,netlist\n"
               "load_benefit,tt temp=-40 vdd=1.08,-6.957,dB,schematic\n"
               "load_benefit,tt temp=105 vdd=1.32,-0.511,dB,schematic\n")
LOAD_MET = LOAD_MISSED.replace("missed on", "met on")
EMPTY = HEADER
EMPTY_VALUES = "row,where,value,unit,netlist\n"


@pytest.fixture
def project(tmp_path):
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "config.toml").write_text(f'include = "{tmp_path / "limits.toml"}"\n')
    (tmp_path / "pending").write_text("robdrv:spec:load_benefit  three attempts recorded\n")
    (tmp_path / "typical").mkdir()
    return tmp_path


def record(project, bench, status, table, values):
    """Leave what make typical and signoff sim leave for one bench."""
    start = project / "typical" / f"{bench}.start"
    start.touch()
    os.utime(start, ns=(1_000_000_000, 1_000_000_000))
    spec = project / "build" / f"robdrv.sim.{bench}" / "spec"
    spec.mkdir(parents=True, exist_ok=True)
    if table is not None:
        (spec / "table.md").write_text(table)
    if values is not None:
        (spec / "values.csv").write_text(values)
    if status is not None:
        (project / "typical" / f"{bench}.status").write_text(f"{status}\n")


def rows(project, bench):
    return typical_table.bench_rows(bench, project / "build", project / "typical", project / "config.toml")


def run(project, *benches):
    return typical_table.main([*benches, "--build", str(project / "build"), "--typical", str(project / "typical"),
                               "--config", str(project / "config.toml"), "--pending", str(project / "pending")])


def test_met_rows_are_read(project):
    record(project, "ac", 0, AC_MET, AC_VALUES)
    found = rows(project, "ac")
    assert [row.name for row in found] == ["gain", "band_high_stretch"]
    assert found[0].values == [("tt", 21.29529, "schematic")]
    assert found[0].limit == "at least 12"
    assert found[1].stretch


def test_missed_row_is_printed_as_not_met(project, capsys):
    record(project, "loadbenefit", 1, LOAD_MISSED, LOAD_VALUES)
    record(project, "ac", 0, AC_MET, AC_VALUES)
    assert run(project, "ac", "loadbenefit") == 0
    out = capsys.readouterr().out
    assert re.search(r"^load_benefit +at least 3 +-6.957 dB +tt temp=-40 vdd=1.08 +not met on the schematic, pending$",
                     out, re.MULTILINE)
    assert re.search(r"^load_benefit +at least 3 +-0.511 dB +tt temp=105 vdd=1.32 +not met", out, re.MULTILINE)
    assert "not met: load_benefit, worst -6.957 dB at tt temp=-40 vdd=1.08, limit at least 3 dB (pending)" in out
    assert "not met: band_high_stretch, worst 1377.1 MHz at tt, limit at least 1500 MHz (stretch)" in out
    assert re.search(r"^gain +at least 12 +21.295 dB +tt +met on the schematic$", out, re.MULTILINE)
    assert "could not run" not in out


def test_missed_and_met_rows_in_either_order(project, capsys):
    record(project, "loadbenefit", 1, LOAD_MISSED, LOAD_VALUES)
    record(project, "ac", 0, AC_MET, AC_VALUES)
    assert run(project, "loadbenefit", "ac") == 0
    assert "typical: 1 of 3 rows met, 2 not met" in capsys.readouterr().out


def test_rows_pair_by_their_words_in_either_order(project):
    lines = AC_MET.splitlines()
    record(project, "ac", 0, "\n".join(lines[:2] + lines[:1:-1]) + "\n", AC_VALUES)
    found = rows(project, "ac")
    assert [(row.name, row.values[0][1]) for row in found] == [("band_high_stretch", 1377.1), ("gain", 21.29529)]


@pytest.mark.parametrize("status, table, values, message", [
    (1, AC_NOT_MEASURED, EMPTY_VALUES, "row gain was not measured"),
    (1, AC_MET.replace("missed on", "met on"), AC_VALUES, "exited with 1 and no row is missed"),
    (2, AC_MET, AC_VALUES, "exited with 2"),
    (0, None, None, "no table"),
    (0, AC_MET, None, "no values"),
    (None, AC_MET, AC_VALUES, "no exit status"),
    (0, AC_MET.replace("| tt |", "| tt"), AC_VALUES, r"table.md:3: expected 8 columns"),
    (0, "row,where\n", AC_VALUES, "not a table"),
    (0, AC_MET, AC_VALUES.replace("21.29529", "2l.29"), r"values.csv:2: '2l.29' is not a number"),
    (0, AC_MET, EMPTY_VALUES, "no value of row gain"),
    (0, HEADER + AC_MET.splitlines()[2] + "\n", AC_VALUES, "holds 1 rows, the specification has 2"),
    (0, AC_MET.replace("small-signal", "large-signal"), AC_VALUES, "row 'large-signal.* is in no row"),
    (0, AC_MET.replace("met on", "lost on"), AC_VALUES, "unknown status 'lost on"),
])
def test_bench_that_cannot_run_fails(project, status, table, values, message):
    record(project, "ac", status, table, values)
    with pytest.raises(typical_table.BenchError, match=message):
        rows(project, "ac")


def test_missed_binding_row_with_exit_zero_fails(project):
    record(project, "loadbenefit", 0, LOAD_MISSED, LOAD_VALUES)
    with pytest.raises(typical_table.BenchError, match="exited with 0 although load_benefit is missed"):
        rows(project, "loadbenefit")


def test_table_left_from_an_earlier_run_fails(project):
    record(project, "loadbenefit", 1, LOAD_MISSED, LOAD_VALUES)
    table = project / "build" / "robdrv.sim.loadbenefit" / "spec" / "table.md"
    os.utime(table, ns=(999_999_999, 999_999_999))
    with pytest.raises(typical_table.BenchError, match="older than this run"):
        rows(project, "loadbenefit")


def test_bench_without_rows_passes_only_on_exit_zero(project):
    record(project, "startup", 0, EMPTY, EMPTY_VALUES)
    assert rows(project, "startup") == []
    record(project, "startup", 1, EMPTY, EMPTY_VALUES)
    with pytest.raises(typical_table.BenchError, match="exited with 1 and no row is missed"):
        rows(project, "startup")


def test_failed_bench_fails_after_printing_the_rest(project, capsys):
    record(project, "loadbenefit", 1, LOAD_MISSED, LOAD_VALUES)
    record(project, "ac", 1, AC_NOT_MEASURED, EMPTY_VALUES)
    assert run(project, "ac", "loadbenefit") == 1
    out = capsys.readouterr().out
    assert "not met: load_benefit" in out
    assert "typical: bench ac could not run: row gain was not measured" in out
    assert "typical: FAIL, 1 of 2 benches could not run" in out


def test_met_bench_reads_met(project, capsys):
    record(project, "loadbenefit", 0, LOAD_MET, LOAD_VALUES)
    assert run(project, "loadbenefit") == 0
    out = capsys.readouterr().out
    assert "typical: 1 of 1 rows met, 0 not met" in out
    assert "not met on" not in out and ", pending" not in out
