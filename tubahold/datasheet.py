"""Results of the sign-off runs: the README's table, and the generated parts of the datasheet."""

import argparse
import csv
import datetime
import hashlib
import json
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from tubahold import curves, decks

# RUNS THE DATASHEET READS
# Whole-macro decks include every netlist in cells/, so each must be among those runs' inputs.
RUNS = [("tubahold", "signoff/tubahold.toml", True), ("crossings", "signoff/crossings.toml", True),
        ("core", "signoff/core.toml", False)]
TYPICAL = "tt"
EXTRACTED = {"extracted", "layout"}
# The loop bench runs its CMFB loop on the core's cells from their schematics, beside the hold loop on the
# extracted core, so the bench's deck alone does not tell which one a figure saw.
SCHEMATIC_FIGURES = {"loop.cmfb_pm_deg"}
TRIM_READ = "tt temp=27 sample 1"
SETTLING_ROW = "settling"
RIPPLE_ROW = "ripple_sfdr"
RIPPLE_HZ = 781.25e3
FIELDS = {"row", "where", "value", "unit", "netlist"}


class RunError(RuntimeError):
    pass


# README TABLE

def worst(values, row):
    """The worst of a row's values: the least against a min, the greatest against a max or a stretch bound."""
    if not values:
        raise ValueError(f"row {row.get('name')} has no values")
    if "min" in row and "max" in row:
        return max(values, key=lambda value: max(row["min"] - value, value - row["max"]))
    if "min" in row:
        return min(values)
    return max(values)


def corner_of(where, corners):
    """The corner of a run as signoff names it, such as 'tt temp=27 sample 3'."""
    corner = where.split()[0] if where.strip() else ""
    if corner not in corners:
        raise ValueError(f"unknown corner in '{where}'")
    return corner


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    return " and ".join(parts) or "reported"


def table(rows, values, corners):
    """Markdown lines: each row's worst value at each corner, from (row, where, value) records."""
    found = {}
    for name, where, value in values:
        found.setdefault(name, {}).setdefault(corner_of(where, corners), []).append(float(value))
    lines = ["| row | limit | unit | " + " | ".join(corners) + " |", "|---|---|---|" + "---|" * len(corners)]
    for row in rows:
        by_corner = found.get(row["name"], {})
        cells = [f"{worst(by_corner[corner], row):.4g}" if corner in by_corner else "" for corner in corners]
        label = row["name"] + (" (stretch)" if row.get("stretch") else "")
        lines.append(f"| {label} | {limit_text(row)} | {row.get('unit', '')} | " + " | ".join(cells) + " |")
    return lines


def configuration(config):
    """Rows, corners and settings of a configuration with its included limits."""
    settings = tomllib.loads(Path(config).read_text())
    parts = [tomllib.loads((Path(config).parents[1] / settings["include"]).read_text())] if "include" in settings else []
    parts.append(settings)
    rows = [row for part in parts for row in part.get("spec", [])]
    corners = {corner["name"]: corner for part in parts for corner in part.get("corner", [])}
    return rows, corners, settings


def markdown(config="signoff/tubahold.toml", values_csv="build/signoff/tubahold/spec/values.csv"):
    rows, corners, _ = configuration(config)
    with open(values_csv) as handle:
        values = [(record["row"], record["where"], record["value"]) for record in csv.DictReader(handle)]
    print("\n".join(table(rows, values, list(corners))))


# RUN FOLDERS

@dataclass
class Run:
    name: str
    folder: Path
    report: dict
    records: list
    written: datetime.datetime
    commit: str | None

    @property
    def label(self):
        commit = f"commit {self.commit}" if self.commit else "a commit not known"
        return f"the {self.name} run on {commit}, report of {self.written:%Y-%m-%d %H:%M} UTC"

    def values_of(self, row):
        return [record for record in self.records if record["row"] == row]


def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def named_netlists(settings):
    """Schematic files that a configuration names for its cells."""
    library = settings.get("library", {})
    names = set()
    for entry in [library, *settings.get("cell", [])]:
        schematic = entry.get("schematic", [])
        for pattern in [schematic] if isinstance(schematic, str) else schematic:
            cells = library.get("cells", []) if "{cell}" in pattern else [None]
            names.update(pattern.format(cell=cell) if cell else pattern for cell in cells)
    return sorted(names)


def clone_commit(folder, written):
    """HEAD of the clone that holds a run folder, if its tracked files are unchanged and HEAD predates the report."""
    def git(*arguments):
        result = subprocess.run(["git", "-C", str(folder), *arguments], capture_output=True, text=True)
        return result.stdout.strip() if result.returncode == 0 else None

    head = git("log", "-1", "--format=%h %ct")
    if not head or git("status", "--porcelain", "--untracked-files=no") != "":
        return None
    commit, seconds = head.split()
    return commit if int(seconds) <= written.timestamp() else None


SOURCES = ["benches", "cells", "layout", "signoff", "tubahold", ":(exclude)signoff/pending"]


def changed_sources(root, commit):
    """Files that decide a run's figures (decks, command benches, cells, layout, configurations) and differ from commit.

    signoff records only the decks, netlists and GDS that it reads, so a command bench or a configuration changed
    after the run would otherwise go unseen.
    """
    result = subprocess.run(["git", "-C", str(root), "diff", "--name-only", commit, "--", *SOURCES],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise RunError(f"git cannot compare {root} with commit {commit}: {result.stderr.strip()}")
    return result.stdout.split()


def load_run(name, folder, root, netlists, commit=None):
    """A finished run whose recorded inputs equal the files in root and which lists every one of netlists."""
    folder, root = Path(folder), Path(root)
    if not folder.is_dir():
        raise RunError(f"no sign-off run in {folder}: run signoff on the {name} configuration first")
    report_file = folder / "report.json"
    if not report_file.is_file():
        raise RunError(f"{report_file} is missing, so the run in {folder} did not finish")
    try:
        report = json.loads(report_file.read_text())
    except json.JSONDecodeError as error:
        raise RunError(f"{report_file} is not readable: {error}") from error
    written = datetime.datetime.fromtimestamp(report_file.stat().st_mtime, datetime.timezone.utc)
    inputs = report.get("inputs")
    if not isinstance(inputs, dict) or not inputs:
        raise RunError(f"{report_file} lists no inputs, so the run's age cannot be told")

    # RUN AGAINST THE FILES NOW
    for path, recorded in sorted(inputs.items()):
        if not (root / path).is_file():
            raise RunError(f"{path} was an input of the run in {folder} and is gone")
        if digest(root / path) != recorded:
            hint = " (gdstk stamps the write time into a GDS, so one drawn again never matches)" if path.endswith(".gds") else ""
            raise RunError(f"{path} has changed since the run in {folder} of {written:%Y-%m-%d %H:%M} UTC{hint}; "
                           f"run signoff again")
    for netlist in netlists:
        if netlist not in inputs:
            raise RunError(f"{netlist} is not among the inputs of the run in {folder}, so the run is older than it")

    # VALUES
    values_file = folder / "spec" / "values.csv"
    if not values_file.is_file():
        raise RunError(f"{values_file} is missing")
    with open(values_file, newline="") as handle:
        reader = csv.DictReader(handle)
        if not FIELDS <= set(reader.fieldnames or []):
            raise RunError(f"{values_file} has columns {reader.fieldnames}, not {sorted(FIELDS)}")
        records = list(reader)
    for record in records:
        try:
            record["value"] = float(record["value"])
        except ValueError as error:
            raise RunError(f"{values_file}: row {record['row']} at {record['where']}: {error}") from error
    return Run(name, folder, report, records, written, commit or clone_commit(folder, written))


# NETLIST OF EACH FIGURE

def folder_name(where):
    """signoff's folder of one run, such as 'tt_temp_27_sample_1' for 'tt temp=27 sample 1'."""
    return re.sub(r"[ =]", "_", where.strip())


def extracted_cells(run):
    return {path.name.removesuffix(".spice") for path in (run.folder / "netlists").glob("*.spice")
            if not path.name.endswith(".schematic.spice")}


def netlist_of(run, row, record):
    """Whether one value came from the model, an extraction, a schematic with an extracted cell in it, or a schematic."""
    if row["figure"].startswith("model."):
        return "model"
    if record["netlist"] in EXTRACTED:
        return "extracted"
    if row["figure"] in SCHEMATIC_FIGURES:
        return "schematic"
    bench = row["figure"].split(".")[0]
    placed = run.folder / "spec" / bench / folder_name(record["where"]) / "cells.spice"
    if not placed.is_file():
        raise RunError(f"{placed} is missing, so the netlist behind row {row['name']} at {record['where']} is not known")
    cells = sorted(decks.defined_cells(placed) & extracted_cells(run))
    return f"extracted {', '.join(cells)}" if cells else "schematic"


# GENERATED BLOCKS

def list_table(header, lines, widths=None):
    text = [".. list-table::", "   :header-rows: 1"] + ([f"   :widths: {' '.join(map(str, widths))}"] if widths else []) + [""]
    for cells in [header, *lines]:
        for index, cell in enumerate(cells):
            lead = "   * -" if index == 0 else "     -"
            text.append(f"{lead} {cell}".rstrip())
    return text


def number(value):
    return "" if value is None else f"{value:.4g}"


def state(run, row):
    if row.get("stretch"):
        return "stretch"
    items = {item.get("name"): item for item in run.report.get("checks", {}).get("spec", {}).get("items", [])}
    item = items.get(row["name"])
    if item is None:
        return "not judged"
    if item.get("pending"):
        return "open"
    return {"pass": "met", "fail": "missed"}.get(item.get("status"), item.get("status", ""))


def result_lines(run, config):
    rows, corners, _ = configuration(config)
    lines = []
    for row in rows:
        records = run.values_of(row["name"])
        values = [record["value"] for record in records]
        typical = [record["value"] for record in records if corner_of(record["where"], corners) == TYPICAL]
        marks = sorted({netlist_of(run, row, record) for record in records}) or (["model"] if row["figure"].startswith("model.") else [])
        label = f"``{row['name']}``" + (" (stretch)" if row.get("stretch") else "")
        lines.append([label, limit_text(row), number(min(values) if values else None),
                      number(worst(typical, row) if typical else None), number(max(values) if values else None),
                      row.get("unit", ""), ", ".join(marks), state(run, row)])
    return lines


def results_block(runs, root):
    text = []
    for run, config in runs:
        _, corners, _ = configuration(root / config)
        text += [f"Rows of ``{config}`` at {', '.join(corners)}:", ""]
        text += list_table(["row", "limit", "min", "typ", "max", "unit", "netlist", "state"], result_lines(run, root / config),
                           [26, 14, 9, 9, 9, 6, 16, 11])
        text.append("")
    text += ["The tables come from:", ""] + [f"- {run.label}" for run, _ in runs] + [""]
    text += ["Each row is judged as its configuration states:", ""]
    for run, config in runs:
        rows, _, _ = configuration(root / config)
        for row in rows:
            text += [f"``{row['name']}``", f"   {row.get('about') or row.get('reason', '')}", ""]
    return text


def pending_block(pending):
    path = Path(pending)
    if not path.is_file():
        raise RunError(f"{path} is missing")
    lines = []
    for line in path.read_text().splitlines():
        if line.strip() and not line.lstrip().startswith("#"):
            key, reason = (line.split(maxsplit=1) + [""])[:2]
            lines.append([f"``{key}``", reason.strip()])
    if not lines:
        return ["Nothing stands open in the pending list."]
    return list_table(["item", "why it is open"], lines, [30, 70])


def figure(name, caption):
    return [f".. figure:: {name}", "", f"   {caption}", ""]


def curves_block(main, root, document, config):
    """Figure directives for the curves drawn from the main run, and the reason for each one not drawn."""
    doc = Path(document).parent
    text, failures = [], []
    rows, corners, _ = configuration(root / config)

    def attempt(name, draw, caption):
        try:
            draw(doc / name)
        except (curves.CurveError, RunError, OSError, ValueError) as error:
            failures.append(f"{name}: {error}")
            reason = str(error).replace(f"{main.folder}/", "")
            text.extend([f"``{name}`` is not drawn from {main.label}: {reason}.", ""])
            return
        text.extend(figure(name, f"{caption} From {main.label}."))

    # SPECTRA AT TT
    attempt("spectrum_tt.png",
            lambda out: curves.spectrum_figure(main.folder / "spec" / "model" / TYPICAL, out, "model bench at tt"),
            "Spectra at tt. Above, 64 held samples of the transistor circuit read where the window opens, with the "
            "model's 64 points without noise. Below, the model's 4096 points on bin 2003 with noise.")

    def at_worst_corner(name, row_name, bench, draw, caption):
        """A curve from the bench's run at the corner where the row reads worst."""
        row = next((row for row in rows if row["name"] == row_name), None)
        records = main.values_of(row_name)
        if row is None or not records:
            failures.append(f"{name}: row {row_name} has no values in {main.folder}")
            text.extend([f"``{name}`` is not drawn from {main.label}: row {row_name} has no values.", ""])
            return
        where = worst_where(records, row)
        vdd = corners[corner_of(where, corners)]["vdd"]
        folder = main.folder / "spec" / bench / folder_name(where)
        attempt(name, lambda out: draw(folder, vdd, out, f"{bench} bench at {where}"), caption(where))

    # SETTLING AT THE WORST CORNER
    at_worst_corner("settling.png", SETTLING_ROW, "step", curves.settling_figure,
                    lambda where: f"Settling of the held differential output after a 1.6 V step at {where}, the worst "
                                  f"corner of row {SETTLING_ROW}, against its value 390 ns into the hold.")

    # SUPPLY TONE AT THE WORST CORNER
    at_worst_corner("ripple.png", RIPPLE_ROW, "ripple",
                    lambda folder, vdd, out, label: curves.ripple_figure(folder, vdd, RIPPLE_HZ, out, label),
                    lambda where: f"Spectrum of 64 held samples read where the window opens, with 40 mVpp at 781.25 kHz "
                                  f"on vdd, at {where}, the worst corner of row {RIPPLE_ROW}.")

    # TRIM OF ONE SAMPLE
    attempt("trim.png",
            lambda out: curves.trim_figure(main.folder / "spec" / "trim" / folder_name(TRIM_READ) / "command.log", out,
                                           f"trim bench at {TRIM_READ}"),
            f"Held offset against trim code at 1.80 V in the trim bench at {TRIM_READ}, the line through the "
            "chosen code at the step the bench measured.")

    # DRAWN CORE
    def layout(out):
        result = subprocess.run([sys.executable, "-m", "layout.plot", str(root / "build/gds/core.gds"), str(out)],
                                cwd=root, capture_output=True, text=True)
        if result.returncode:
            raise RunError(result.stderr.strip() or f"layout.plot ended with {result.returncode}")

    attempt("core_layout.png", layout, "The drawn core (OTA, CMFB and sampling capacitors), from the GDS that the runs judged.")
    return text, failures


def worst_where(records, row):
    """Where the worst value of a row's records was found."""
    value = worst([record["value"] for record in records], row)
    return next(record["where"] for record in records if record["value"] == value)


# DOCUMENT

def marked(name):
    return f".. generated {name} begin", f".. generated {name} end"


def write_document(document, blocks):
    """Replaces the text between each block's pair of markers in document."""
    path = Path(document)
    lines = path.read_text().splitlines()
    for name, block in blocks.items():
        begin, end = marked(name)
        if lines.count(begin) != 1 or lines.count(end) != 1 or lines.index(begin) > lines.index(end):
            raise RunError(f"{path} needs exactly one '{begin}' line before one '{end}' line")
        while block and not block[-1].strip():
            block = block[:-1]
        lines = lines[:lines.index(begin) + 1] + ["", *block, ""] + lines[lines.index(end):]
    path.write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tubahold.datasheet")
    parser.add_argument("--markdown", nargs="*", metavar="FILE",
                        help="print the README's table from a configuration and its values.csv instead")
    parser.add_argument("--runs", default="build/signoff", help="folder that holds the run folders")
    parser.add_argument("--commit", help="commit that the runs were made on, when the clone is not at hand")
    parser.add_argument("--document", default="doc/datasheet.rst")
    args = parser.parse_args(argv)
    if args.markdown is not None:
        markdown(*args.markdown)
        return 0

    root = Path.cwd()
    try:
        runs = []
        for name, config, whole in RUNS:
            netlists = set(named_netlists(configuration(root / config)[2]))
            if whole:
                netlists |= {path.relative_to(root).as_posix() for path in root.glob("cells/*.spice")}
            run = load_run(name, Path(args.runs) / name, root, sorted(netlists), args.commit)
            if run.commit is None:
                raise RunError(f"the commit of the run in {run.folder} is not known (its clone has changes, or its "
                               f"HEAD is newer than the report); give it with --commit")
            changed = changed_sources(root, run.commit)
            if changed:
                raise RunError(f"{changed[0]} differs from commit {run.commit}, on which the run in {run.folder} was "
                               f"made; run signoff again")
            runs.append((run, config))
        blocks = {"results": results_block(runs, root), "pending": pending_block(root / "signoff/pending")}
        blocks["curves"], failures = curves_block(runs[0][0], root, args.document, runs[0][1])
        write_document(args.document, blocks)
    except RunError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1

    print(f"{args.document}: results from " + "; ".join(run.label for run, _ in runs))
    for failure in failures:
        print(f"datasheet: not drawn: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
