#!/usr/bin/env python3
"""Table of the typical-corner bench results."""

import argparse
import csv
import fnmatch
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NAME = "robdrv"
COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]

# signoff sim exits 1 for a missed row and for a failed run alike. A run that
# fails leaves its rows "not measured", or, for a bench without rows, only
# the exit status, so both are read here.


class BenchError(Exception):
    """A bench that could not run, or whose results cannot be read."""


@dataclass
class Row:
    name: str
    limit: str
    unit: str
    worst: str
    where: str
    status: str
    stretch: bool
    values: list


def all_spec_rows(config):
    """Rows of a configuration and of the files that it includes."""
    with open(config, "rb") as handle:
        entries = tomllib.load(handle)
    rows = list(entries.get("spec", []))
    includes = entries.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        rows += all_spec_rows(ROOT / include)
    return rows


def spec_rows(config, bench):
    """Rows that a typical run of the bench judges, which leaves out the mismatch rows."""
    return [row for row in all_spec_rows(config)
            if row.get("figure", "").rpartition(".")[0] == bench and not row.get("samples")]


def split_line(line):
    cells = re.split(r"(?<!\\)\|", line.strip())
    if len(cells) < 2 or cells[0] or cells[-1]:
        return None
    return [cell.strip().replace(r"\|", "|") for cell in cells[1:-1]]


def read_table(path):
    """Rows of a table.md written by signoff sim, as dicts keyed by its columns."""
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise BenchError(f"{path}: no table, signoff sim stopped before writing it") from None
    lines = [(number, line) for number, line in enumerate(lines, 1) if line.strip()]
    if len(lines) < 2 or split_line(lines[0][1]) != COLUMNS:
        raise BenchError(f"{path}: not a table of {', '.join(COLUMNS)}")
    rows = []
    for number, line in lines[2:]:
        cells = split_line(line)
        if cells is None or len(cells) != len(COLUMNS):
            raise BenchError(f"{path}:{number}: expected {len(COLUMNS)} columns in '{line.strip()}'")
        rows.append(dict(zip(COLUMNS, cells)))
    return rows


def read_values(path):
    """(where, value, netlist) of each row name in a values.csv written by signoff sim."""
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise BenchError(f"{path}: no values, signoff sim stopped before writing them") from None
    reader = csv.reader(text.splitlines())
    if next(reader, None) != VALUE_COLUMNS:
        raise BenchError(f"{path}: not a list of {', '.join(VALUE_COLUMNS)}")
    values = {}
    for number, fields in enumerate(reader, 2):
        if len(fields) != len(VALUE_COLUMNS):
            raise BenchError(f"{path}:{number}: expected {len(VALUE_COLUMNS)} fields, got {fields}")
        name, where, value, _, netlist = fields
        try:
            number_value = float(value)
        except ValueError:
            raise BenchError(f"{path}:{number}: '{value}' is not a number") from None
        values.setdefault(name, []).append((where, number_value, netlist))
    return values


def read_status(typical, bench):
    """Exit status of the bench's signoff sim, and the time its run began."""
    status_path = typical / f"{bench}.status"
    start_path = typical / f"{bench}.start"
    try:
        status = int(status_path.read_text().strip())
    except FileNotFoundError:
        raise BenchError(f"{status_path}: no exit status, the bench was not run by make typical") from None
    except ValueError:
        raise BenchError(f"{status_path}: the exit status is not a number") from None
    if not start_path.is_file():
        raise BenchError(f"{start_path}: no start mark, the bench was not run by make typical")
    return status, start_path.stat().st_mtime_ns


def bench_rows(bench, build, typical, config):
    """Rows of one bench, or BenchError when the bench could not run."""
    status, start = read_status(typical, bench)
    if status not in (0, 1):
        raise BenchError(f"signoff sim exited with {status}, so it judged nothing")

    # read the tables of this run
    spec = build / f"{NAME}.sim.{bench}" / "spec"
    table_path = spec / "table.md"
    table = read_table(table_path)
    if table_path.stat().st_mtime_ns < start:
        raise BenchError(f"{table_path} is older than this run, signoff sim stopped before writing it")
    values = read_values(spec / "values.csv")

    # pair each line of the table with a row of the specification by its words
    expected = spec_rows(config, bench)
    if len(table) != len(expected):
        raise BenchError(f"{table_path} holds {len(table)} rows, the specification has {len(expected)} for {bench}")
    rows = []
    for line in table:
        row = next((row for row in expected if (row.get("about") or row["name"]) == line["Row"]), None)
        if row is None:
            raise BenchError(f"{table_path}: row '{line['Row']}' is in no row of the specification for {bench}")
        expected.remove(row)
        if line["Status"].startswith("not measured"):
            raise BenchError(f"row {row['name']} was not measured, a run failed (see the signoff sim output above)")
        if not re.match(r"(met|missed|measured)\b", line["Status"]):
            raise BenchError(f"{table_path}: row {row['name']} has the unknown status '{line['Status']}'")
        if row["name"] not in values:
            raise BenchError(f"{spec / 'values.csv'}: no value of row {row['name']}")
        rows.append(Row(row["name"], line["Limit"], line["Unit"], line["Worst"], line["Where"], line["Status"],
                        bool(row.get("stretch")), values[row["name"]]))

    # hold the exit status against the rows
    missed = [row.name for row in rows if row.status.startswith("missed") and not row.stretch]
    if status == 1 and not missed:
        raise BenchError("signoff sim exited with 1 and no row is missed, so a run failed "
                         "(see the signoff sim output above)")
    if status == 0 and missed:
        raise BenchError(f"signoff sim exited with 0 although {', '.join(missed)} is missed")
    return rows


def pending_keys(path):
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        return []
    return [line.split()[0] for line in lines if line.strip() and not line.startswith("#")]


def is_pending(row, pending):
    return any(fnmatch.fnmatchcase(f"{NAME}:spec:{row.name}", key) for key in pending)


def shown_status(row, pending):
    status = re.sub(r"^missed", "not met", row.status)
    if status.startswith("not met") and is_pending(row, pending):
        status += ", pending"
    return status


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("benches", nargs="+")
    parser.add_argument("--build", type=Path, default=ROOT / "build" / "signoff")
    parser.add_argument("--typical", type=Path, default=ROOT / "build" / "typical")
    parser.add_argument("--config", type=Path, default=ROOT / "signoff" / f"{NAME}.toml")
    parser.add_argument("--pending", type=Path, default=ROOT / "signoff" / "pending")
    args = parser.parse_args(argv)
    pending = pending_keys(args.pending)

    # read every bench
    rows = []
    failed = {}
    for bench in args.benches:
        print(f"typical table: reading {bench}", flush=True)
        try:
            found = bench_rows(bench, args.build, args.typical, args.config)
        except BenchError as error:
            failed[bench] = str(error)
            continue
        if not found:
            print(f"typical table: {bench} ran, and no row of the specification reads it")
        rows += found

    # print the table
    print()
    print(f"{'row':<20} {'limit':<14} {'value':>10} {'unit':<5} {'where':<24} status")
    for row in rows:
        for where, value, netlist in row.values:
            print(f"{row.name:<20} {row.limit:<14} {value:>10.5g} {row.unit:<5} {where:<24} {shown_status(row, pending)}")
    print()

    # list what is not met and what could not run
    unmet = [row for row in rows if row.status.startswith("missed")]
    print(f"typical: {len(rows) - len(unmet)} of {len(rows)} rows met, {len(unmet)} not met")
    for row in unmet:
        flags = ["stretch"] * row.stretch + ["pending"] * is_pending(row, pending)
        print(f"not met: {row.name}, worst {row.worst} {row.unit} at {row.where}, limit {row.limit} {row.unit}"
              + f" ({', '.join(flags)})" * bool(flags))
    for bench, reason in failed.items():
        print(f"typical: bench {bench} could not run: {reason}")
    if failed:
        print(f"typical: FAIL, {len(failed)} of {len(args.benches)} benches could not run")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
