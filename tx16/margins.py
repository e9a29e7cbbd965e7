"""Margins of the sign-off rows at wire 1 and with every wire load doubled."""

import argparse
import csv
import fnmatch
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

COLUMNS = ["row", "where", "value", "unit", "netlist"]
SUFFIX = "_wire2x"
NO_FIGURE = "no figure (pending)"


class MarginError(Exception):
    pass


@dataclass
class Row:
    name: str
    figure: str
    unit: str
    low: float | None
    high: float | None
    corners: tuple
    at: dict
    stretch: bool
    about: str = ""

    def margin(self, value):
        margins = []
        if self.low is not None:
            margins.append(value - self.low)
        if self.high is not None:
            margins.append(self.high - value)
        return min(margins)

    def binding_limit(self, value):
        if self.low is None:
            return self.high
        if self.high is None:
            return self.low
        return self.low if value - self.low < self.high - value else self.high

    def limit_text(self):
        if self.low is not None and self.high is not None:
            return f"{number(self.low)} to {number(self.high)}"
        if self.low is not None:
            return f"at least {number(self.low)}"
        return f"at most {number(self.high)}"


@dataclass
class Pair:
    row: Row
    copy: Row
    worst_1: float
    worst_2: float

    @property
    def complete(self):
        return self.worst_1 is not None and self.worst_2 is not None

    @property
    def margin_1(self):
        return self.row.margin(self.worst_1)

    @property
    def margin_2(self):
        return self.copy.margin(self.worst_2)

    @property
    def move(self):
        return self.margin_2 - self.margin_1

    @property
    def move_pct(self):
        if self.margin_1 == 0:
            return None
        return 100 * self.move / abs(self.margin_1)

    @property
    def shrinks(self):
        # a row already at or past its limit at wire 1 is flagged for any loss
        if self.margin_1 <= 0:
            return self.margin_2 < self.margin_1
        return -self.move > self.margin_1 / 3 * (1 + 1e-9)


def number(value):
    if value == int(value) and abs(value) < 1e9:
        return str(int(value))
    return f"{value:.5g}"


def read_rows(config, root):
    """Every [[spec]] row of a configuration and the files it includes."""
    rows = {}
    pending = [Path(config)]
    seen = set()
    while pending:
        path = pending.pop(0)
        if path.resolve() in seen:
            continue
        seen.add(path.resolve())
        try:
            data = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise MarginError(f"cannot read {path}: {error}") from None
        include = data.get("include", [])
        pending += [Path(root) / name for name in ([include] if isinstance(include, str) else include)]
        for spec in data.get("spec", []):
            if "min" not in spec and "max" not in spec:
                raise MarginError(f"{path}: row {spec.get('name')} has no limit")
            rows[spec["name"]] = Row(
                name=spec["name"], figure=spec["figure"], unit=spec.get("unit", ""),
                low=spec.get("min"), high=spec.get("max"),
                corners=tuple(spec.get("corners", ())), at=dict(spec.get("at", {})),
                stretch=bool(spec.get("stretch", False)), about=spec.get("about", ""))
    return rows


def read_values(path):
    """Values of the csv by row name, as (where, value, unit) tuples."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MarginError(f"cannot read {path}: {error}") from None
    records = list(csv.reader(lines))
    if not records or records[0] != COLUMNS:
        raise MarginError(f"{path}: header is not {','.join(COLUMNS)}")
    values = {}
    for line_number, record in enumerate(records[1:], start=2):
        if len(record) != len(COLUMNS):
            raise MarginError(f"{path} line {line_number}: {len(record)} columns, not {len(COLUMNS)}")
        row, where, text, unit, _ = record
        try:
            value = float(text)
        except ValueError:
            raise MarginError(f"{path} line {line_number}: value '{text}' of {row} is not a number") from None
        if not math.isfinite(value):
            raise MarginError(f"{path} line {line_number}: value of {row} is {text}")
        values.setdefault(row, []).append((where, value, unit))
    return values


def wire_setting(where):
    for word in where.split():
        if word.startswith("wire="):
            return float(word[len("wire="):])
    return 1.0


def pairs_of(rows):
    """(row, copy) for every row with a wire-2 copy.

    A row NAME is paired with NAME_wire2x. A row whose copy has another name
    (prbs_corners and prbs_wire2x) is paired with the one unused wire-2 row of
    the same figure, limits, unit, corners and settings.
    """
    copies = {name: row for name, row in rows.items() if row.at.get("wire") == 2}
    taken = set()
    found = []
    for name, row in rows.items():
        if name in copies:
            continue
        if name + SUFFIX in copies:
            found.append((row, copies[name + SUFFIX]))
            taken.add(name + SUFFIX)
    for name, row in rows.items():
        if name in copies or name + SUFFIX in copies:
            continue
        alike = [copy for copy_name, copy in copies.items() if copy_name not in taken
                 and same_but_wire(row, copy)]
        if len(alike) == 1:
            found.append((row, alike[0]))
            taken.add(alike[0].name)
    return found


def same_but_wire(row, copy):
    settings = {key: value for key, value in copy.at.items() if key != "wire"}
    return (row.figure, row.low, row.high, row.unit, row.corners, row.at) == \
        (copy.figure, copy.low, copy.high, copy.unit, copy.corners, settings)


def read_pending(path):
    """Row names of the pending list's spec keys (NAME:spec:ROW), as shell patterns."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MarginError(f"cannot read {path}: {error}") from None
    patterns = []
    for line in lines:
        key = line.split(maxsplit=1)[0] if line.strip() else ""
        parts = key.split(":")
        if len(parts) == 3 and parts[1] == "spec":
            patterns.append(parts[2])
    return patterns


def is_pending(row, pending):
    return any(fnmatch.fnmatchcase(row.name, pattern) for pattern in pending)


def worst(row, values, wire, pending=()):
    """The value of the row with the least margin, over every corner and setting.

    A row that has no value in the run is None if it stands in the pending
    list, and an error otherwise.
    """
    if row.name not in values:
        if is_pending(row, pending):
            return None
        raise MarginError(f"row {row.name} has no value in the run")
    for where, _, unit in values[row.name]:
        if wire_setting(where) != wire:
            raise MarginError(f"row {row.name} has a value at '{where}', not at wire {wire:g}")
        if unit != row.unit:
            raise MarginError(f"row {row.name} is in {unit} in the run, not {row.unit}")
    return min((value for _, value, _ in values[row.name]), key=row.margin)


def margins(rows, values, benches=None, pending=()):
    found = []
    for row, copy in pairs_of(rows):
        if benches and row.figure.split(".")[0] not in benches:
            continue
        found.append(Pair(row, copy, worst(row, values, 1.0, pending), worst(copy, values, 2.0, pending)))
    if not found:
        raise MarginError("no row with a wire-2 copy to compare")
    return found


def rst_table(pairs, command):
    header = ["Row", "Limit", "Unit", "Worst, wire 1", "Worst, wire 2", "Margin, wire 1",
              "Margin, wire 2", "Margin move", "Move (%)", "Shrinks over a third"]
    lines = [f".. generated by '{command}', do not edit", "",
             ".. list-table::", "   :header-rows: 1", ""]
    body = [header]
    for pair in pairs:
        name = f"``{pair.row.name}`` (stretch)" if pair.row.stretch else f"``{pair.row.name}``"
        if not pair.complete:
            figures = [NO_FIGURE if value is None else number(value) for value in (pair.worst_1, pair.worst_2)]
            margins_known = ["n/a" if value is None else number(row.margin(value))
                             for row, value in ((pair.row, pair.worst_1), (pair.copy, pair.worst_2))]
            body.append([name, pair.row.limit_text(), pair.row.unit or "n/a", *figures, *margins_known,
                         "n/a", "n/a", "no figure, pending"])
            continue
        percent = "n/a, no margin at wire 1" if pair.move_pct is None else f"{pair.move_pct:+.1f}"
        body.append([name, pair.row.limit_text(), pair.row.unit or "n/a",
                     number(pair.worst_1), number(pair.worst_2), number(pair.margin_1),
                     number(pair.margin_2), f"{pair.move:+.5g}", percent,
                     "yes" if pair.shrinks else "no"])
    for cells in body:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return "\n".join(lines) + "\n"


def scan_plot(pairs, out, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # a zero limit (an error count) gives no scale, so those rows stay in the table alone
    shown = [pair for pair in pairs if pair.complete and pair.row.binding_limit(pair.worst_1) != 0
             and pair.copy.binding_limit(pair.worst_2) != 0]
    left_out = len(pairs) - len(shown)
    if not shown:
        raise MarginError("no row with a non-zero limit to plot")

    figure, axes = plt.subplots(figsize=(7.2, 1.6 + 0.16 * len(shown)), dpi=80)
    for index, pair in enumerate(shown):
        first = pair.margin_1 / abs(pair.row.binding_limit(pair.worst_1))
        second = pair.margin_2 / abs(pair.copy.binding_limit(pair.worst_2))
        colour = "tab:red" if pair.shrinks else "tab:grey"
        axes.plot([first, second], [index, index], color=colour, linewidth=1)
        axes.plot(first, index, "o", color="tab:blue", markersize=3.5)
        axes.plot(second, index, "s", color="tab:orange", markersize=3.5)
    axes.plot([], [], "o", color="tab:blue", label="wire 1")
    axes.plot([], [], "s", color="tab:orange", label="wire 2")
    axes.plot([], [], color="tab:red", label="shrinks over a third")
    axes.axvline(0, color="black", linewidth=0.7)
    axes.set_xscale("symlog", linthresh=0.1)
    axes.set_yticks(range(len(shown)), [pair.row.name for pair in shown], fontsize=6)
    axes.set_ylim(len(shown) - 0.5, -0.5)
    axes.set_xlabel("worst margin / |limit|, 0 at the limit (symmetric log)", fontsize=8)
    if left_out:
        title += f"\n{left_out} row{'s' if left_out > 1 else ''} with a zero limit or no figure in the table only"
    axes.set_title(title, fontsize=8)
    axes.grid(axis="x", alpha=0.3)
    axes.legend(fontsize=6, loc="upper left", bbox_to_anchor=(1.01, 1.0), frameon=False)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


SOURCES = {"model": "model estimate", "logic": "RTL simulation", "flow": "routed logic"}


def source(row):
    """Where a row's figure comes from, by the bench that prints it."""
    bench, figure = row.figure.split(".", 1)
    if bench == "lane" and figure.startswith("model_"):
        return "model against schematic"
    return SOURCES.get(bench, "schematic")


def row_results(rows, values, pending=()):
    """(row, worst value, where, status) for every row, in the configuration's order."""
    results = []
    for row in rows.values():
        value = worst(row, values, wire_setting_of(row), pending)
        if value is None:
            results.append((row, None, "", "no figure, pending"))
            continue
        where = next(place for place, entry, _ in values[row.name] if entry == value)
        status = "met" if row.margin(value) >= 0 else ("missed, pending" if is_pending(row, pending) else "missed")
        results.append((row, value, where, f"{status} (stretch)" if row.stretch else status))
    return results


def wire_setting_of(row):
    return float(row.at.get("wire", 1))


def rows_rst(results, command):
    header = ["Row", "Figure", "Limit", "Worst", "Unit", "Where", "Source", "Status"]
    lines = [f".. generated by '{command}', do not edit", "",
             ".. list-table::", "   :header-rows: 1", ""]
    body = [header]
    for row, value, where, status in results:
        body.append([f"``{row.name}``", row.about or "n/a", row.limit_text(),
                     NO_FIGURE if value is None else number(value), row.unit or "n/a",
                     where or "n/a", source(row), status])
    for cells in body:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run", required=True, help="sign-off run folder holding spec/values.csv")
    parser.add_argument("--config", default="signoff/tx16.toml")
    parser.add_argument("--root", default=".", help="folder that the includes are relative to")
    parser.add_argument("--bench", action="append", help="only the rows of this bench (repeatable)")
    parser.add_argument("--rst", help="table to write")
    parser.add_argument("--png", help="margin scan to write")
    parser.add_argument("--rows-rst", help="table of every row's worst figure to write")
    parser.add_argument("--pending", help="pending list whose spec rows may lack a figure")
    args = parser.parse_args(argv)
    command = "python -m tx16.margins " + " ".join(sys.argv[1:] if argv is None else argv)

    try:
        values = read_values(Path(args.run) / "spec" / "values.csv")
        pending = read_pending(args.pending) if args.pending else ()
        rows = read_rows(args.config, args.root)
        pairs = margins(rows, values, args.bench, pending) if args.rst or args.png or not args.rows_rst else []
        if args.png:
            scan_plot(pairs, args.png, f"Margins at wire 1 and wire 2, run {args.run}")
        if args.rst:
            Path(args.rst).write_text(rst_table(pairs, command))
        if args.rows_rst:
            Path(args.rows_rst).write_text(rows_rst(row_results(rows, values, pending), command))
    except MarginError as error:
        print(f"margins: {error}", file=sys.stderr)
        return 1
    for pair in pairs:
        if not pair.complete:
            print(f"{pair.row.name:36s} {'no figure':>21s} {pair.row.unit}")
            continue
        flag = "  shrinks over a third" if pair.shrinks else ""
        print(f"{pair.row.name:36s} {number(pair.margin_1):>10s} {number(pair.margin_2):>10s} "
              f"{pair.row.unit}{flag}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
