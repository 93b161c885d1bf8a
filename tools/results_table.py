#!/usr/bin/env python3
# ==============================================================================
# results_table.py    Results table of one sign-off run
# ==============================================================================

import argparse
import csv
import math
import os
import re
import subprocess
import sys
import tomllib

ROOT       = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
COLUMNS    = ("row", "where", "value", "unit", "netlist")
BEGIN      = "<!-- begin results table -->"
END        = "<!-- end results table -->"
COMMIT     = re.compile(r"^[0-9a-f]{7,40}$")
DIGITS     = 5
HEADER     = ["Row", "Description", "Limit", "Result", "Worst at", "Source"]


class TableError(Exception):
    pass


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def read_config(path, root):
    """Spec rows of a sign-off configuration and its includes, in order.

    Returns a list of dicts with name, about, min, max, stretch and source,
    the source being "specification" for a row of a locked limits file.
    """
    rows = []

    def load(file, source):
        try:
            with open(file, "rb") as handle:
                config = tomllib.load(handle)
        except OSError as error:
            raise TableError(f"{file}: can't read ({error.strerror})")
        except tomllib.TOMLDecodeError as error:
            raise TableError(f"{file}: not TOML ({error})")
        for include in config.get("include", []):
            load(os.path.join(root, include),
                 "specification" if include.endswith(".limits.toml") else source)
        for spec in config.get("spec", []):
            if "name" not in spec or ("min" not in spec and "max" not in spec):
                raise TableError(f"{file}: a spec row has no name or no limit")
            rows.append({"name": spec["name"], "about": spec.get("about", spec["name"]),
                         "min": spec.get("min"), "max": spec.get("max"),
                         "stretch": bool(spec.get("stretch", False)), "source": source})

    load(path, "project")
    names = [row["name"] for row in rows]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise TableError(f"{path}: rows named twice: {', '.join(repeated)}")
    return rows


def read_values(path):
    """{row: [(where, value, unit)]} from signoff's spec/values.csv."""
    try:
        with open(path, newline="") as handle:
            table = list(csv.reader(handle))
    except OSError as error:
        raise TableError(f"{path}: can't read ({error.strerror})")
    if not table:
        raise TableError(f"{path}: empty")
    if tuple(field.strip() for field in table[0]) != COLUMNS:
        raise TableError(f"{path}: header is '{','.join(table[0])}', "
                         f"expected '{','.join(COLUMNS)}'")

    values = {}
    for number, fields in enumerate(table[1:], 2):
        if not any(field.strip() for field in fields):
            continue
        if len(fields) != len(COLUMNS):
            raise TableError(f"{path}:{number}: {len(fields)} fields, expected {len(COLUMNS)}")
        row, where, text, unit, _ = (field.strip() for field in fields)
        try:
            value = float(text)
        except ValueError:
            raise TableError(f"{path}:{number}: value of {row} is '{text}', not a number")
        if not math.isfinite(value):
            raise TableError(f"{path}:{number}: value of {row} is '{text}', not finite")
        if not row or not where:
            raise TableError(f"{path}:{number}: no row name or no place")
        values.setdefault(row, []).append((where, value, unit))
    if not values:
        raise TableError(f"{path}: no values")
    return values


def check_commit(commit, root):
    if not COMMIT.match(commit):
        raise TableError(f"commit '{commit}' is not an abbreviated hash")
    done = subprocess.run(["git", "-C", root, "rev-parse", "--quiet", "--verify",
                           f"{commit}^{{commit}}"], capture_output=True, text=True)
    if done.returncode != 0:
        raise TableError(f"commit {commit} is not in the history of {root}")


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def number(value, unit=""):
    text = f"{value:.{DIGITS}g}"
    return f"{text} {unit}".strip()


def limit_text(row, unit):
    low, high = row["min"], row["max"]
    if low is not None and high is not None:
        return f"{number(low)} to {number(high, unit)}"
    if high is not None:
        return f"at most {number(high, unit)}"
    return f"at least {number(low, unit)}"


def nearest_limit(row, values):
    """The value with the least room to its limit, first of equals."""
    def room(item):
        value = item[1]
        rooms = []
        if row["min"] is not None:
            rooms.append(value - row["min"])
        if row["max"] is not None:
            rooms.append(row["max"] - value)
        return min(rooms)
    return min(values, key=room)


def build(config_rows, values):
    known = {row["name"] for row in config_rows}
    unknown = sorted(set(values) - known)
    if unknown:
        raise TableError(f"values of rows that the configuration lacks: {', '.join(unknown)}")
    missing = [row["name"] for row in config_rows if row["name"] not in values]
    if missing:
        raise TableError(f"no value for rows: {', '.join(missing)}")

    lines = []
    for row in config_rows:
        units = {unit for _, _, unit in values[row["name"]]}
        if len(units) != 1:
            raise TableError(f"row {row['name']} has values in {', '.join(sorted(units))}")
        unit = units.pop()
        where, value, _ = nearest_limit(row, values[row["name"]])
        about = row["about"] + (" (stretch)" if row["stretch"] else "")
        lines.append([row["name"], about, limit_text(row, unit), number(value, unit), where,
                      row["source"]])
    return lines


def heading(commit, command):
    return (f"Results of `{command}` on commit {commit}. Each result is the value nearest its "
            f"limit, and the column Worst at names its corner, sweep point and samples.")


def markdown(lines, commit, command):
    text = [heading(commit, command), "", "| " + " | ".join(HEADER) + " |",
            "|" + "---|" * len(HEADER)]
    text += ["| " + " | ".join(cell.replace("|", "/") for cell in line) + " |"
             for line in lines]
    return "\n".join(text) + "\n"


def restructured(lines, commit, command):
    text = [".. Written by tools/results_table.py, edit there", "",
            heading(commit, command).replace("`", "``"), "",
            ".. list-table::", "   :header-rows: 1", "   :widths: 16 34 14 12 16 8", ""]
    for line in [HEADER] + lines:
        text.append(f"   * - {line[0]}")
        text += [f"     - {cell}" for cell in line[1:]]
    return "\n".join(text) + "\n"


def splice(readme, table, path="README"):
    """The README with the text between the markers replaced by the table."""
    if readme.count(BEGIN) != 1 or readme.count(END) != 1:
        raise TableError(f"{path} must hold each results marker once")
    start = readme.index(BEGIN) + len(BEGIN)
    end = readme.index(END)
    if end < start:
        raise TableError(f"{path}: the results markers are out of order")
    return readme[:start] + "\n\n" + table + "\n" + readme[end:]


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="tools/results_table.py",
                                     description="Results table of one sign-off run.")
    parser.add_argument("values", help="spec/values.csv of the run")
    parser.add_argument("--commit", required=True, help="commit that the run signed off")
    parser.add_argument("--command", required=True, help="command of the run")
    parser.add_argument("--config", default=os.path.join(ROOT, "signoff", "pga.toml"))
    parser.add_argument("--root", default=ROOT, help="project root")
    parser.add_argument("--readme", default=os.path.join(ROOT, "README.md"))
    parser.add_argument("--rst", default=os.path.join(ROOT, "doc", "results.rst"))
    parser.add_argument("--check", action="store_true",
                        help="fail when the README section or the rst file differs")
    options = parser.parse_args(argv)

    try:
        if not options.command.strip():
            raise TableError("the command is empty")
        check_commit(options.commit, options.root)
        lines = build(read_config(options.config, options.root), read_values(options.values))
        try:
            with open(options.readme) as handle:
                readme = handle.read()
        except OSError as error:
            raise TableError(f"{options.readme}: can't read ({error.strerror})")
        outputs = {options.readme: splice(readme, markdown(lines, options.commit,
                                                           options.command), options.readme),
                   options.rst: restructured(lines, options.commit, options.command)}

        # Check
        if options.check:
            stale = []
            for path, text in outputs.items():
                try:
                    with open(path) as handle:
                        if handle.read() == text:
                            continue
                except OSError:
                    pass
                stale.append(path)
            if stale:
                raise TableError(f"differs from the values of {options.values}: "
                                 f"{', '.join(stale)} (make results writes it)")
            print(f"results of {len(lines)} rows match {options.values}")
            return 0

        for path, text in outputs.items():
            with open(path, "w") as handle:
                handle.write(text)
        print(f"results of {len(lines)} rows written to {', '.join(outputs)}")
    except TableError as error:
        print(f"results_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
