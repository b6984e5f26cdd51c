# ==============================================================================
# datasheet_table.py   Electrical characteristics tables from a sign-off run
# ==============================================================================
import argparse
import csv
import fnmatch
import os
import re
import statistics
import subprocess
import sys
import tomllib

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, parse_number  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ("tt", "slow", "fast")
ONE_RUN = ("logic", "flow")
COLUMNS = ["row", "where", "value", "unit", "netlist"]
WATCHED = ("circuit", "bench", "layout", "model", "logic", "signoff", "flow", "tests")
OPEN = "open, see signoff/pending"
COMMANDS = {"logic": "logic, Icarus", "flow": "OpenROAD flow",
            "monitor_calibration": "model, two channels with the logic"}


# ------------------------------------------------------------------------------
# Commit
# ------------------------------------------------------------------------------

def git(root, *words):
    try:
        done = subprocess.run(["git", "-C", root, *words], capture_output=True, text=True)
    except OSError as error:
        raise MeasureError(f"git {words[0]}: {error}") from None
    if done.returncode:
        raise MeasureError(f"git {' '.join(words)} in {root}: {done.stderr.strip() or done.returncode}")
    return done.stdout


def commit_of(root):
    """Short hash of HEAD, refused while a tracked design file differs from it."""
    changed = git(root, "status", "--porcelain", "--untracked-files=no", "--", *WATCHED).splitlines()
    if changed:
        files = ", ".join(line[3:] for line in changed)
        raise MeasureError(f"uncommitted changes to {files}: commit them, so that the table names its commit")
    return git(root, "rev-parse", "--short", "HEAD").strip()


# ------------------------------------------------------------------------------
# Run and configuration
# ------------------------------------------------------------------------------

def read_values(path):
    """Figures per row from signoff's values.csv, and the netlist each row was simulated on.

    Figures are (where, value, unit) in file order.
    """
    rows, netlists = {}, {}
    try:
        with open(path, newline="") as table:
            reader = csv.DictReader(table)
            if reader.fieldnames != COLUMNS:
                raise MeasureError(f"{path}: columns {reader.fieldnames}, expected {COLUMNS}")
            for record in reader:
                if None in record.values() or None in record:
                    raise MeasureError(f"{path}: line {reader.line_num} does not have {len(COLUMNS)} fields")
                name = record["row"]
                value = parse_number(record["value"], f"{path}: {name} at {record['where']}")
                rows.setdefault(name, []).append((record["where"], value, record["unit"]))
                if netlists.setdefault(name, record["netlist"]) != record["netlist"]:
                    raise MeasureError(f"{path}: {name} was simulated on both {netlists[name]} and {record['netlist']}")
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file; the sign-off run has not been made") from None
    if not rows:
        raise MeasureError(f"{path}: no figures")
    return rows, netlists


def read_configuration(root, path):
    """A configuration with its included files added, limits first."""
    with open(os.path.join(root, path), "rb") as source:
        settings = tomllib.load(source)
    settings.setdefault("name", os.path.splitext(os.path.basename(path))[0])
    included = settings.pop("include", [])
    for other in [included] if isinstance(included, str) else included:
        for key, value in read_configuration(root, other).items():
            if isinstance(value, list):
                settings[key] = value + settings.get(key, [])
            else:
                settings.setdefault(key, value)
    return settings


def read_pending(path):
    with open(path) as listing:
        return [line.split()[0] for line in listing if line.strip() and not line.startswith("#")]


def is_pending(keys, configuration, row):
    return any(fnmatch.fnmatchcase(f"{configuration}:spec:{row}", key) for key in keys if ":" in key)


# ------------------------------------------------------------------------------
# Source of each row
# ------------------------------------------------------------------------------

def drawn_cells(settings):
    """Cells of the configuration, and those of them that have a layout."""
    library = settings.get("library", {})
    layouts = {name: library.get("layout", "") for name in library.get("cells", [])}
    layouts.update({cell["name"]: cell.get("layout", library.get("layout", "")) for cell in settings.get("cell", [])})
    return set(layouts), {name for name, layout in layouts.items() if layout}


def deck_lines(root, path, seen=()):
    """The deck and the project files it includes, comments and continuations joined."""
    with open(path, errors="replace") as deck:
        lines = [line.strip() for line in deck.read().splitlines()]

    # The first line of the bench's own deck is its title.
    if not seen and lines and not lines[0].startswith("."):
        lines = lines[1:]
    lines = [re.sub(r"\s+(\$\s|;).*", "", line) for line in lines if line and not line.startswith("*")]
    for line in "\n".join(lines).replace("\n+", " ").splitlines():
        include = re.match(r"""\.inc\w*\s+['"]?([^'"\s]+)""", line, re.I)
        if not include:
            yield line
            continue

        # Kit files (the standard cells, for one) are not in the project, and hold none of its cells.
        name = os.path.expandvars(include[1].replace("$ROOT", root))
        other = next((candidate for candidate in (os.path.join(os.path.dirname(path), name), os.path.join(root, name))
                      if os.path.isfile(candidate)), None)
        if other and os.path.realpath(other) not in seen:
            yield from deck_lines(root, other, (*seen, os.path.realpath(path)))


def held_cells(root, bench, cells):
    """Cells of the configuration that a bench instantiates, directly or inside included subcircuits."""
    if "deck" not in bench:
        held = bench.get("cell", [])
        return [held] if isinstance(held, str) else list(held)
    wanted = {name.lower(): name for name in cells}
    held = []
    for line in deck_lines(root, os.path.join(root, bench["deck"])):
        if line[:1].lower() != "x":
            continue
        words = re.split(r"(?i)\s+(?:params:|\S+\s*=)", line)[0].split()
        name = wanted.get(words[-1].lower())
        if name and name not in held:
            held.append(name)
    return held


def netlist_words(row, netlist, held, drawn):
    extracted = [cell for cell in held if cell in drawn]
    if netlist == "schematic":
        # A bench of drawn cells only reads "schematic" when run with --schematic.
        if extracted and len(extracted) < len(held):
            return "extracted " + " and ".join(extracted)
        return "schematic"
    if netlist in ("layout", "configured") and extracted and len(extracted) == len(held):
        return "extracted " + " and ".join(extracted) + " alone"
    raise MeasureError(f"row {row}: netlist '{netlist}' does not fit a bench that holds "
                       f"{', '.join(held) or 'no cell'} with {', '.join(extracted) or 'none'} drawn")


def source_of(root, spec, settings, netlist):
    """What a row's figure was simulated on, in words for the table."""
    row = spec["name"]
    bench_name, _, figure = spec.get("figure", "").partition(".")
    bench = next((bench for bench in settings.get("bench", []) if bench.get("name") == bench_name), None)
    if bench is None:
        raise MeasureError(f"row {row}: figure '{spec.get('figure', '')}' names no bench of {settings['name']}")
    if bench_name in COMMANDS and "command" in bench:
        return COMMANDS[bench_name]

    cells, drawn = drawn_cells(settings)
    held = held_cells(root, bench, cells)
    if "deck" in bench:
        return "transistors, " + netlist_words(row, netlist, held, drawn)
    if bench_name == "reset_level":
        return "transistors, charge deck and converter, " + netlist_words(row, netlist, held, drawn)
    if bench_name in ("model", "model_range"):
        if "agreement" in figure:
            return "model against transistors, " + netlist_words(row, netlist, held, drawn)
        if figure.startswith(("trimmed_", "range_error_calibrated")):
            return "transistors at the calibrated code, " + netlist_words(row, netlist, held, drawn)
        return "model"
    raise MeasureError(f"row {row}: no rule gives the source of command bench {bench_name}")


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def limit_text(spec):
    low, high = spec.get("min"), spec.get("max")
    text = f"{low:g} to {high:g}" if low is not None and high is not None else (
        f"at least {low:g}" if low is not None else f"at most {high:g}")
    return text + (" (stretch)" if spec.get("stretch") else "")


def number(value):
    return f"{value:.4g}"


def margin(value, spec):
    bounds = [value - spec["min"]] if "min" in spec else []
    bounds += [spec["max"] - value] if "max" in spec else []
    return min(bounds) if bounds else 0.0


def summary(entries, spec):
    """Least, typical and largest figure.

    Typical is the plain tt figure, the one nearest its limit where the bench
    prints several (levels, ramps or loops), else the median of the tt samples.
    """
    values = [value for _, value, _ in entries]
    plain = [value for where, value, _ in entries if where == "tt"]
    sampled = [value for where, value, _ in entries if where.startswith("tt sample")]
    typical = None
    if plain:
        typical = min(plain, key=lambda value: margin(value, spec))
    elif sampled:
        typical = statistics.median(sampled)
    return min(values), typical, max(values)


def per_corner(entries, corner, spec):
    plain = [value for where, value, _ in entries if where == corner]
    sampled = [value for where, value, _ in entries if where.startswith(f"{corner} sample")]
    parts = []
    if plain:
        parts.append(" / ".join(number(value) for value in plain))
    if sampled:
        parts.append(f"{number(min(sampled))} to {number(max(sampled))} ({len(sampled)} samples)")
    if parts:
        return "; ".join(parts)
    if spec.get("figure", "").split(".")[0] in ONE_RUN:
        return "one run, no corner"
    return "row at tt only" if spec.get("corners") == ["tt"] else "not run"


def list_table(title, header, lines):
    out = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for line in [header] + lines:
        out.append("   * - " + line[0])
        out.extend(f"     - {cell}" for cell in line[1:])
    return "\n".join(out) + "\n"


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def table_lines(root, path, not_run, pending):
    """Summary and per-corner lines of one configuration's rows."""
    settings = read_configuration(root, path)
    values = os.path.join(root, "build", "signoff", settings["name"], "spec", "values.csv")
    rows, netlists = read_values(values)
    specs = settings.get("spec", [])
    extra = sorted(set(rows) - {spec["name"] for spec in specs})
    if extra:
        raise MeasureError(f"{values}: rows {', '.join(extra)} are not in {path}; the run is of another configuration")

    summary_lines, corner_lines = [], []
    for spec in specs:
        name = spec["name"]
        about, limit, unit = spec.get("about", ""), limit_text(spec), spec.get("unit", "")
        if name in not_run:
            if name in rows:
                raise MeasureError(f"row {name} is listed as not run, but {values} has its figures")
            if not is_pending(pending, settings["name"], name):
                raise MeasureError(f"row {name} is listed as not run, but signoff/pending has no "
                                   f"{settings['name']}:spec:{name}")
            summary_lines.append([name, about, "", "", "", limit, unit, OPEN])
            continue
        if name not in rows:
            raise MeasureError(f"row {name} of {path} has no figure in {values}; a row that stands on "
                               "signoff/pending and did not run goes in --not-run")
        low, typical, high = summary(rows[name], spec)
        summary_lines.append([name, about, number(low), number(typical) if typical is not None else "",
                              number(high), limit, unit, source_of(root, spec, settings, netlists[name])])
        corner_lines.append([name] + [per_corner(rows[name], corner, spec) for corner in CORNERS])
    return summary_lines, corner_lines


def main(arguments):
    parser = argparse.ArgumentParser(prog="datasheet_table.py")
    parser.add_argument("out", help="the .rst file to write")
    parser.add_argument("configurations", nargs="+", help="sign-off configurations whose runs the table shows")
    parser.add_argument("--run", required=True, help="what the run was (clean-clone CI run, make test, 2026-12-23)")
    parser.add_argument("--not-run", default="", help="rows on signoff/pending that have no figure (ROW,ROW)")
    parser.add_argument("--root", default=ROOT, help="the project's root")
    options = parser.parse_args(arguments)
    root = os.path.abspath(options.root)

    commit = commit_of(root)
    pending = read_pending(os.path.join(root, "signoff", "pending"))
    not_run = {name.strip() for name in options.not_run.split(",") if name.strip()}
    summary_lines, corner_lines = [], []
    for path in options.configurations:
        summaries, corners = table_lines(root, path, not_run, pending)
        summary_lines += summaries
        corner_lines += corners
    unknown = sorted(not_run - {line[0] for line in summary_lines})
    if unknown:
        raise MeasureError(f"--not-run names {', '.join(unknown)}, which no configuration has")

    run = f"commit {commit} ({options.run})"
    text = [f".. Generated by bench/datasheet_table.py from {run}. Do not edit.", "",
            f"The figures below come from {run}.", ""]
    text.append(list_table("Electrical characteristics", ["Row", "Condition", "Min", "Typ", "Max", "Limit",
                                                          "Unit", "Source"], summary_lines))
    text.append(list_table("Figures per corner", ["Row", "tt", "slow", "fast"], corner_lines))
    with open(options.out, "w") as out:
        out.write("\n".join(text))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (MeasureError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet_table: {error}", file=sys.stderr)
        sys.exit(1)
