"""The results tables of README.md and docs/datasheet.md, from a sign-off run's spec/values.csv
and the limits file.

    python3 -m isemo.report build/signoff/isemo/spec/values.csv signoff/isemo.limits.toml \
        [--config signoff/isemo.toml] [--readme README.md]
    python3 -m isemo.report build/signoff/isemo/spec/values.csv signoff/isemo.limits.toml \
        --config signoff/isemo.toml --datasheet docs/datasheet.md \
        [--crossings build/signoff/isemo_crossings/spec/values.csv]

For each row of the limits file it gives the worst value at each corner (the value with the
least margin to the row's limits), whether it is met, and where it came from (schematic or
extracted, as values.csv says). signoff's values.csv calls a run "schematic" as long as one
block in it is; with --config, the netlist column says instead which cells that row's bench
simulated from their layouts (the configuration's [[cell]] entries with a layout key): every
deck and every command bench that lists one of them in `cell`; a command bench that lists none
(the logic bench, the flow) simulates no transistors of the cell. With --readme it rewrites the part of README.md between the
markers `<!-- results begin -->` and `<!-- results end -->`; otherwise it prints the table.
With --datasheet it writes the electrical characteristics instead, between
`<!-- electrical begin -->` and `<!-- electrical end -->`: for each row the least and the greatest
value over all the corners (the limits file's rows, then the configuration's own), the typical (the value at tt; where the row has several there, the
one of least margin), the values' range over the crossings of a second run (--crossings, the
rows of the same name), the limit, whether it is met, and the netlist it came from.
A missing or garbled file is an error (exit status 2), never an empty table.
"""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

BEGIN, END = "<!-- results begin -->", "<!-- results end -->"
DS_BEGIN, DS_END = "<!-- electrical begin -->", "<!-- electrical end -->"


class ReportError(Exception):
    pass


def margin(value, low, high):
    """Distance inside the limits (negative outside): the smaller of the two sides."""
    sides = [value - low] if low is not None else []
    sides += [high - value] if high is not None else []
    if not sides:
        raise ReportError("a row with neither min nor max has no margin")
    return min(sides)


def worst(values, low, high):
    """The value with the least margin; the first such where two tie."""
    values = list(values)
    if not values:
        raise ReportError("no values to choose from")
    return min(values, key=lambda value: margin(value, low, high))


def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no such file (run `signoff run` first)")
    table = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
            raise ReportError(f"{path}: not a spec/values.csv (columns {reader.fieldnames})")
        for number, record in enumerate(reader, 2):
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise ReportError(f"{path}:{number}: value {record['value']!r} is not a number") from None
            corner = record["where"].split(",")[0].split(" ")[0]
            table.setdefault(record["row"], {}).setdefault(corner, []).append((value, record["netlist"]))
    if not table:
        raise ReportError(f"{path}: holds no values")
    return table


def rows_of(limits_path):
    try:
        limits = tomllib.loads(Path(limits_path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ReportError(f"{limits_path}: {error}") from None
    return [spec for spec in limits.get("spec", [])], [corner["name"] for corner in limits.get("corner", [])]


def project_rows(config_path):
    """The configuration's own [[spec]] rows (beside the locked limits file's)."""
    try:
        return tomllib.loads(Path(config_path).read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ReportError(f"{config_path}: {error}") from None


def sources_of(config_path):
    """Bench name -> the netlist its rows come from, by the configuration: 'NAMES extracted, rest
    schematic', 'schematic', or 'no transistors' for a command bench that lists no cell."""
    try:
        config = tomllib.loads(Path(config_path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ReportError(f"{config_path}: {error}") from None
    drawn = [cell["name"] for cell in config.get("cell", []) if cell.get("layout")]
    benches = config.get("bench", [])
    if not benches:
        raise ReportError(f"{config_path}: no [[bench]] entries")
    sources = {}
    for bench in benches:
        listed = bench.get("cell", [])
        listed = [listed] if isinstance(listed, str) else listed
        if "deck" in bench or listed:
            used = drawn if "deck" in bench else [c for c in drawn if c in listed]
            sources[bench["name"]] = f"{', '.join(used)} extracted, rest schematic" if used else "schematic"
        else:
            sources[bench["name"]] = "no transistors"
    return sources


def table(values_path, limits_path, run_name, config_path=None):
    values = read_values(values_path)
    specs, corners = rows_of(limits_path)
    sources = sources_of(config_path) if config_path else None
    specs = specs + (project_rows(config_path) if config_path else [])
    where = ("the netlist column says which blocks the row's bench simulated from their layouts"
             if sources else "schematic unless marked extracted")
    lines = [f"Figures from {run_name}; each cell is the worst value at that corner ({where}); - means "
             "the row is not judged there or was not measured.", "",
             "| row | limit | " + " | ".join(corners) + " | status |" + (" netlist |" if sources else ""),
             "|---|---|" + "---|" * len(corners) + "---|" + ("---|" if sources else "")]
    for spec in specs:
        low, high = spec.get("min"), spec.get("max")
        limit = " to ".join(str(x) for x in (low, high) if x is not None) if low is not None and high is not None else (
            f">= {low}" if low is not None else f"<= {high}")
        cells, met = [], True
        found = values.get(spec["name"], {})
        for corner in corners:
            if corner not in found:
                cells.append("-")
                continue
            value = worst([v for v, _ in found[corner]], low, high)
            netlist = {n for _, n in found[corner]}
            met = met and margin(value, low, high) >= 0
            cells.append(f"{value:.4g}" + (" (extracted)" if "layout" in netlist or "extracted" in netlist else ""))
        status = ("stretch, " if spec.get("stretch") else "") + ("not measured" if not found else "met" if met else "missed")
        line = f"| {spec['name']} ({spec.get('unit', '')}) | {limit} | " + " | ".join(cells) + f" | {status} |"
        if sources:
            bench = spec.get("figure", "").split(".")[0]
            if bench not in sources:
                raise ReportError(f"row {spec['name']}: its bench {bench!r} is not in {config_path}")
            line += f" {sources[bench]} |"
        lines.append(line)
    return "\n".join(lines)


def limit_text(low, high):
    if low is not None and high is not None:
        return f"{low} to {high}"
    return f">= {low}" if low is not None else f"<= {high}"


def datasheet_table(values_path, limits_path, config_path, run_name, crossings_path=None, crossings_run=None):
    """Min, typical and max of each row over the corners, with the crossings' range beside them."""
    values = read_values(values_path)
    specs, corners = rows_of(limits_path)
    sources = sources_of(config_path)
    specs = specs + project_rows(config_path)
    crossings = read_values(crossings_path) if crossings_path else {}
    intro = (f"Figures from {run_name}, at the corners {', '.join(corners)}: min and max over every value "
             "at every corner, typical the value at tt (where a row has several values there, the one of "
             "least margin to its limit)")
    intro += (f"; the crossings' range from {crossings_run}." if crossings_path else ".")
    lines = [intro + " The status is that of the corners; - means not judged there.", "",
             "| row | unit | min | typical (tt) | max | crossings | limit | status | netlist |",
             "|---|---|---|---|---|---|---|---|---|"]
    for spec in specs:
        low, high = spec.get("min"), spec.get("max")
        found = values.get(spec["name"], {})
        every = [v for corner in corners for v, _ in found.get(corner, [])]
        if every:
            typical = worst([v for v, _ in found["tt"]], low, high) if "tt" in found else None
            low_v, high_v = min(every), max(every)
            met = all(margin(v, low, high) >= 0 for v in every)
            cells = [f"{low_v:.4g}", "-" if typical is None else f"{typical:.4g}", f"{high_v:.4g}"]
        else:
            met, cells = False, ["-", "-", "-"]
        crossed = [v for corner in crossings.get(spec["name"], {}).values() for v, _ in corner]
        cells.append(f"{min(crossed):.4g} to {max(crossed):.4g}" if crossed else "-")
        status = ("stretch, " if spec.get("stretch") else "") + ("not measured" if not every else "met" if met else "missed")
        bench = spec.get("figure", "").split(".")[0]
        if bench not in sources:
            raise ReportError(f"row {spec['name']}: its bench {bench!r} is not in {config_path}")
        lines.append(f"| {spec['name']} | {spec.get('unit', '')} | " + " | ".join(cells)
                     + f" | {limit_text(low, high)} | {status} | {sources[bench]} |")
    return "\n".join(lines)


def replace_between(path, begin, end, text):
    document = Path(path).read_text()
    if begin not in document or end not in document:
        raise ReportError(f"{path}: no {begin} ... {end} markers")
    head, rest = document.split(begin, 1)
    tail = rest.split(end, 1)[1]
    note = "<!-- generated by python3 -m isemo.report from the run's spec/values.csv; do not edit -->"
    Path(path).write_text(f"{head}{begin}\n{note}\n{text}\n{end}{tail}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m isemo.report")
    parser.add_argument("values")
    parser.add_argument("limits")
    parser.add_argument("--readme")
    parser.add_argument("--config")
    parser.add_argument("--run", default="`signoff run signoff/isemo.toml`")
    parser.add_argument("--datasheet")
    parser.add_argument("--crossings")
    parser.add_argument("--crossings-run", default="`signoff run signoff/isemo_crossings.toml`")
    args = parser.parse_args(argv)
    try:
        if args.datasheet:
            if not args.config:
                raise ReportError("--datasheet needs --config (the netlist column)")
            text = datasheet_table(args.values, args.limits, args.config, args.run, args.crossings, args.crossings_run)
            replace_between(args.datasheet, DS_BEGIN, DS_END, text)
            return 0
        text = table(args.values, args.limits, args.run, args.config)
        if args.readme:
            replace_between(args.readme, BEGIN, END, text)
        else:
            print(text)
    except ReportError as error:
        print(f"isemo.report: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
