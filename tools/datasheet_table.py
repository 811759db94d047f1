import csv
import os
import sys

try:
    import tomllib
except ImportError:  # Python before 3.11
    tomllib = None

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]

# what each bench simulates
SOURCE = {
    "frames": "channel", "kstep": "channel", "darkpair": "channel", "pdown": "channel",
    "wake": "channel", "overload": "channel", "noise": "estimate (.noise)",
    "ctia_loop": "CTIA (extracted)", "buffer_loop": "followers (extracted)",
    "bufdc": "followers (extracted)", "readgain": "bank, followers (extracted)",
    "eclipse_trip": "guard (extracted)", "model": "model against the channel", "model_fs": "model",
    "logic": "sequencer and model (Icarus)", "flow": "sequencer, routed",
}
# rows with a source of their own
ROW_SOURCE = {"dynamic_range": "model (its read noise: the estimate)", "linearity": "channel (the model bench's run)"}


class TableError(Exception):
    pass


def rows_of(paths):
    """[(name, figure, min, max, unit, stretch)] in the files' order."""
    if tomllib is None:
        raise TableError("tomllib is missing: Python 3.11 or later is needed")
    found = []
    for path in paths:
        try:
            with open(path, "rb") as handle:
                data = tomllib.load(handle)
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise TableError(f"cannot read {path}: {error}") from None
        for spec in data.get("spec", []):
            found.append((spec["name"], spec["figure"], spec.get("min"), spec.get("max"),
                          spec.get("unit", ""), bool(spec.get("stretch"))))
    if not found:
        raise TableError("no rows found")
    return found


def values_of(path):
    """{(row, corner): [values]} of one values.csv; 'where' is the corner, then any extra words."""
    found = {}
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
                raise TableError(f"{path}: not a values.csv (columns row, where, value)")
            for line in reader:
                corner = line["where"].replace(",", " ").split()[0] if line["where"].strip() else ""
                try:
                    value = float(line["value"])
                except ValueError:
                    raise TableError(f"{path}: row {line['row']}: '{line['value']}' is not a number") from None
                found.setdefault((line["row"], corner), []).append(value)
    except OSError as error:
        raise TableError(f"cannot read {path}: {error}") from None
    return found


def worst(values, low, high):
    """The value nearest its limit, or nearest either end of a band."""
    if not values:
        raise TableError("no values")
    if high is not None and low is None:
        return max(values)
    if low is not None and high is None:
        return min(values)
    if low is not None and high is not None:
        return min(values, key=lambda v: min(v - low, high - v))
    return max(values)


def limit_text(low, high):
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if high is not None:
        return f"<= {high:g}"
    return f">= {low:g}"


def meets(value, low, high):
    return (low is None or value >= low) and (high is None or value <= high)


def table(rows, runs):
    lines = ["| row | limit | " + " | ".join(CORNERS) + " | unit | from | run |",
             "|---|---|" + "---|" * len(CORNERS) + "---|---|---|"]
    for name, figure, low, high, unit, stretch in rows:
        label, measured = None, None
        for run_label, values in runs:
            here = {c: v for (row, c), v in values.items() if row == name}
            if here:
                label, measured = run_label, here
        cells = []
        for corner in CORNERS:
            if measured and corner in measured:
                value = worst(measured[corner], low, high)
                cells.append(f"{value:.4g}" + ("" if meets(value, low, high) else " (missed)"))
            else:
                cells.append("")
        if measured is None:
            cells = ["not measured"] + [""] * (len(CORNERS) - 1)
        bench = figure.split(".")[0]
        title = name + (" (stretch)" if stretch else "")
        lines.append(f"| {title} | {limit_text(low, high)} | " + " | ".join(cells)
                     + f" | {unit} | {ROW_SOURCE.get(name, SOURCE.get(bench, bench))} | {label or ''} |")
    return "\n".join(lines)


def main(argv):
    if len(argv) < 2:
        print("python3 tools/datasheet_table.py LABEL=PATH/values.csv [LABEL=PATH/values.csv ...]", file=sys.stderr)
        return 2
    try:
        runs = []
        for arg in argv[1:]:
            if "=" not in arg:
                raise TableError(f"'{arg}' is not LABEL=PATH")
            label, path = arg.split("=", 1)
            runs.append((label, values_of(path)))
        rows = rows_of([os.path.join(ROOT, "signoff", "clear_frame.limits.toml"),
                        os.path.join(ROOT, "signoff", "clear_frame.toml")])
        print(table(rows, runs))
    except TableError as error:
        print(f"datasheet_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
