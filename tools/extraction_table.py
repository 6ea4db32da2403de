"""Table of every biasgen row on the schematic beside the same row after extraction.

    python3 tools/extraction_table.py SCHEMATIC/values.csv EXTRACTED/values.csv

Both files are signoff's spec/values.csv (row, where, value, unit, netlist), the schematic's
perhaps from several `signoff sim --schematic` runs. A corner alone is its run at code 7. A
row with several values at one place (the two ends of a 3 sigma band, or three legs) keeps
the one nearest its limit. Each line flags a move by extraction of more than a tenth of the
schematic's margin.
"""

import csv
import os
import sys
import tomllib

ROWS = ("line_reg", "leg_ratio_2_1", "leg_ratio_3_1", "leg_ratio_3_2", "trim_error", "mdac1_spread",
        "startup_reached", "pd_off", "leg_switch", "trim_step", "trim_slow", "startup", "leg_psrr", "pd_leakage")
CONFIGS = ("signoff/zebrabias.limits.toml", "signoff/zebrabias.toml")


class TableError(Exception):
    pass


def limits(paths=CONFIGS):
    """{row: (min or None, max or None)} of every [[spec]] in the configuration files."""
    found = {}
    for path in paths:
        try:
            with open(path, "rb") as handle:
                data = tomllib.load(handle)
        except OSError as error:
            raise TableError(f"cannot read {path}: {error.strerror}") from None
        except tomllib.TOMLDecodeError as error:
            raise TableError(f"{path} is garbled: {error}") from None
        for spec in data.get("spec", []):
            found[spec["name"]] = (spec.get("min"), spec.get("max"))
    return found


def margin(value, bounds):
    """Distance of a value inside its nearest bound (negative when outside)."""
    low, high = bounds
    room = [value - low] if low is not None else []
    room += [high - value] if high is not None else []
    if not room:
        raise TableError("a row with neither min nor max has no margin")
    return min(room)


def place(where):
    """'ss_cold trim=0.0, 3sigma of 50 samples' -> 'ss_cold trim=0'; a corner alone runs at code 7."""
    words = where.split(",")[0].split()
    if not words:
        raise TableError(f"an empty place in '{where}'")
    code = 7
    for word in words[1:]:
        if not word.startswith("trim="):
            raise TableError(f"'{where}' names a parameter other than trim")
        try:
            code = int(float(word[len("trim="):]))
        except ValueError:
            raise TableError(f"'{where}' gives no number for trim") from None
    return f"{words[0]} trim={code}"


def read(path, bounds):
    """{(row, where): (value, unit)} of one values.csv, the value nearest its limit at each place."""
    if not os.path.isfile(path):
        raise TableError(f"no values file at {path}")
    found = {}
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != ["row", "where", "value", "unit", "netlist"]:
            raise TableError(f"{path}: the header is {header}, not signoff's values.csv")
        for number, fields in enumerate(reader, start=2):
            if len(fields) != 5:
                raise TableError(f"{path} line {number}: {len(fields)} fields, not 5")
            name, where, text, unit, _ = fields
            if name not in ROWS:
                continue
            try:
                value = float(text)
            except ValueError:
                raise TableError(f"{path} line {number}: '{text}' is not a number") from None
            key = (name, place(where))
            if key not in found or margin(value, bounds[name]) < margin(found[key][0], bounds[name]):
                found[key] = (value, unit)
    if not found:
        raise TableError(f"{path} holds none of the biasgen rows")
    return found


def lines(schematic, extracted, bounds):
    """(row, where, schematic value, extracted value, unit, moved) for every place of the extracted run."""
    missing = sorted(set(extracted) - set(schematic))
    if missing:
        raise TableError(f"places with no schematic figure: {', '.join(f'{name} {where}' for name, where in missing)}")
    out = []
    for name in ROWS:
        for key in sorted(key for key in extracted if key[0] == name):
            before, unit = schematic[key]
            after, _ = extracted[key]
            room = margin(before, bounds[name])
            moved = abs(after - before) > 0.1 * abs(room)
            out.append((name, key[1], before, after, unit, moved))
    return out


def main(argv):
    if len(argv) != 2:
        print("usage: python3 tools/extraction_table.py SCHEMATIC/values.csv EXTRACTED/values.csv", file=sys.stderr)
        return 2
    try:
        bounds = limits()
        table = lines(read(argv[0], bounds), read(argv[1], bounds), bounds)
    except TableError as error:
        print(f"extraction_table: {error}", file=sys.stderr)
        return 2
    print(f"{'Row':16} {'Where':16} {'Schematic':>12} {'Extracted':>12} Unit  Moved")
    for name, where, before, after, unit, moved in table:
        print(f"{name:16} {where:16} {before:12.4g} {after:12.4g} {unit:5} {'yes' if moved else ''}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
