#!/usr/bin/env python3
# Nanrail table of corner crossings

import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
VALUES = ROOT / "build/signoff/crossings/spec/values.csv"
CONFIGS = [ROOT / "signoff/nanrail.limits.toml", ROOT / "signoff/nanrail.toml"]
CROSSINGS = {
    "ss_cold_hv": "ss, 0 C, 3.6 V, high R and C",
    "ff_hot_lv": "ff, 110 C, 3.0 V, low R and C",
    "ss_low_rc": "ss, 0 C, 3.0 V, low R and C",
    "ff_high_rc": "ff, 110 C, 3.6 V, high R and C",
}
OUTPUT = ROOT / "doc/crossings.rst"

HEAD = """Corner crossings
================

The locked corners hold process, temperature, supply and passives together: ss is slow, cold, at 3.0 V with high R and C, and ff is fast, hot, at 3.6 V with low R and C. The crossings below pull them apart. Every bench of ``signoff/nanrail.toml`` was run once at each crossing with the command ``make crossings`` (``signoff sim benches/crossings.toml`` with every bench and ``--samples 0``), outside CI, with every leaf simulated from its extracted layout and the routes between the leaves from their estimated wire loads. A row that fixes its own supply or temperature (``wake`` at 3.0 V, ``swing`` at 0 and 110 C, ``sum_margin`` and the control rows at 3.0 and 3.6 V) keeps it at every crossing, and the table gives the worst of its points.

This file is written by ``doc/crossings.py`` from the run's ``values.csv``. Run ``make crossings`` and then ``python3 doc/crossings.py`` to remake it.

"""


def rows_of_the_configuration():
    """Every row's limit and unit, by name."""
    rows = {}
    for path in CONFIGS:
        with path.open("rb") as handle:
            for spec in tomllib.load(handle).get("spec", []):
                rows[spec["name"]] = spec
    return rows


def read_values(paths):
    """Values by row and crossing. A later run replaces the rows that it measured at a crossing."""
    values = {}
    for path in paths:
        if not path.exists():
            raise SystemExit(f"no values at {path}: run make crossings first")
        with path.open() as handle:
            records = list(csv.DictReader(handle))
        measured = {}
        for record in records:
            crossing = record["where"].split()[0]
            if crossing not in CROSSINGS:
                raise SystemExit(f"value at an unknown corner: {record['where']}")
            try:
                number = float(record["value"])
            except ValueError:
                raise SystemExit(f"not a number for {record['row']} at {record['where']}: {record['value']!r}")
            measured.setdefault(record["row"], {}).setdefault(crossing, []).append(number)
        for row, by_crossing in measured.items():
            values.setdefault(row, {}).update(by_crossing)
    if not values:
        raise SystemExit(f"no values in {' '.join(str(path) for path in paths)}")
    return values


def worst(spec, numbers):
    """The value nearest its limit, or the largest when the row has none."""
    if "min" in spec:
        return min(numbers)
    if "max" in spec:
        return max(numbers)
    return max(numbers, key=abs)


def limit_text(spec):
    if "min" in spec:
        return f"at least {spec['min']:g}"
    if "max" in spec:
        return f"at most {spec['max']:g}"
    return "none"


def verdict(spec, value):
    if "min" in spec and value < spec["min"]:
        return "missed"
    if "max" in spec and value > spec["max"]:
        return "missed"
    return ""


def table(rows, values):
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Row", "     - Limit"]
    lines += [f"     - {label}" for label in CROSSINGS.values()]
    for name, by_crossing in values.items():
        if name not in rows:
            raise SystemExit(f"row {name} is in no configuration")
        spec = rows[name]
        unit = spec.get("unit", "")
        lines += [f"   * - ``{name}``", f"     - {limit_text(spec)} {unit}".rstrip()]
        for crossing in CROSSINGS:
            if crossing not in by_crossing:
                lines.append("     - not run")
                continue
            value = worst(spec, by_crossing[crossing])
            mark = verdict(spec, value)
            if mark and spec.get("stretch"):
                mark += " (stretch goal)"
            lines.append(f"     - {value:.4g} {unit}{', ' + mark if mark else ''}")
    return lines


def printed(bench, crossing, name, runs):
    """One figure that a command bench printed at a crossing, from the last run that holds the bench."""
    folders = [run for run in runs if (run / bench / crossing).is_dir()]
    log = (folders[-1] if folders else VALUES.parent) / bench / crossing / "command.log"
    if not log.exists():
        raise SystemExit(f"no log of {bench} at {crossing}: {log}")
    for line in log.read_text().splitlines():
        key, _, value = line.partition(" = ")
        if key == name:
            try:
                return float(value)
            except ValueError:
                raise SystemExit(f"not a number for {name} in {log}: {value!r}")
    raise SystemExit(f"{log} prints no {name}")


def trim_table(runs):
    """The trim rows are bound to tt, so their figures come from the bench logs."""
    figures = [("trim", "offset_untrimmed_mv", "mV"), ("trim", "code", ""), ("trim", "offset_trimmed_mv", "mV"),
               ("trim", "offset_high_before_mv", "mV"), ("trim", "offset_high_mv", "mV"),
               ("trim", "offset_low_before_mv", "mV"), ("trim", "offset_low_mv", "mV"), ("trim", "offset_span_mv", "mV"),
               ("trim", "drift_mv", "mV"), ("cosim", "code_error", "LSB"), ("cosim", "trim_time_ms", "ms")]
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Figure"]
    lines += [f"     - {label}" for label in CROSSINGS.values()]
    for bench, name, unit in figures:
        lines.append(f"   * - ``{bench}.{name}``")
        lines += [f"     - {printed(bench, crossing, name, runs):.4g} {unit}".rstrip() for crossing in CROSSINGS]
    return lines


def mismatch_section():
    """The ugf bench on ten mismatch samples at tt, from make mismatch."""
    path = ROOT / "build/signoff/mismatch/spec/values.csv"
    if not path.exists():
        raise SystemExit(f"no values at {path}: run make mismatch first")
    with path.open() as handle:
        samples = [(record["where"], float(record["value"])) for record in csv.DictReader(handle)
                   if record["row"] == "ugf_flat_mismatch"]
    if len(samples) < 2:
        raise SystemExit(f"{path} holds {len(samples)} samples of ugf_flat_mismatch")
    where, value = max(samples, key=lambda sample: sample[1])
    least = min(number for _, number in samples)
    return ("Mismatch\n--------\n\n"
            f"``make mismatch`` ran the ``ugf`` bench on {len(samples)} fixed-seed mismatch samples at tt "
            "(the stretch row ``ugf_flat_mismatch`` of ``benches/crossings.toml``), outside CI, with the input "
            f"stage extracted. The deviation of the UGF from its mid-supply value lies between {least:.2f}% and "
            f"{value:.2f}% ({where}), against at most 20%.\n")


def main():
    # Runs of single benches made again after the whole run, named on the command line, add their rows
    paths = [VALUES] + [Path(argument).resolve() for argument in sys.argv[1:]]
    print(f"reading {' '.join(str(path) for path in paths)}")
    rows = rows_of_the_configuration()
    values = read_values(paths)
    missed = sorted({name for name, by_crossing in values.items() if not rows[name].get("stretch")
                     for numbers in by_crossing.values() if verdict(rows[name], worst(rows[name], numbers))})
    text = HEAD
    if len(paths) > 1:
        again = ", ".join(f"``{path.relative_to(ROOT).parent.parent}``" for path in paths[1:])
        text += (f"The rows of the benches in a later run replace those of the whole run: {again}, made again with "
                 "the same corners after the trim-mode clamp took its gates from a divider. The clamp is off outside "
                 "trim mode, so the other benches see the same circuit.\n\n")
    text += "\n".join(table(rows, values)) + "\n\n"
    text += "Rows missed at a crossing: " + (", ".join(f"``{name}``" for name in missed) or "none") + ". "
    text += ("A row missed here is mended, listed in ``signoff/pending`` with its figure, or, where the row is met at "
             "every locked corner, left with its cause in the notes under ``doc/notes/``.\n\n")
    text += ("The trim and d_cosim rows are bound to tt, 3.3 V and 27 C, so the two benches ran here without "
             "mismatch and their figures are read from the bench logs. The three searches ran at the crossing's own "
             "supply and temperature. The offsets are the circuit's own, with no mismatch, ``drift_mv`` is the move "
             "of the trimmed mid-supply offset to 0 C and to 110 C, and ``code_error`` counts the codes where d_cosim "
             "and the operating points differ.\n\n")
    text += "\n".join(trim_table([path.parent for path in paths])) + "\n\n" + mismatch_section()
    OUTPUT.write_text(text)
    print(f"wrote {OUTPUT.relative_to(ROOT)} with {len(values)} rows")


if __name__ == "__main__":
    main()
