# ==============================================================================
# datasheet_table.py   Electrical characteristics tables from a sign-off run
# ==============================================================================
import csv
import os
import statistics
import sys
import tomllib

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, parse_number  # noqa: E402

CORNERS = ("tt", "slow", "fast")
ONE_RUN = ("logic", "flow")

# Where each figure comes from. signoff labels the converter's rows "on the
# schematic" because the bias mirror, divider and pulse generator are, while
# every bench that holds the core simulates its extraction.
EXTRACTED = "transistors, extracted core"
SOURCES = {
    "rate_mid_typical": EXTRACTED, "rate_mid": EXTRACTED, "supply_current": EXTRACTED,
    "linearity": EXTRACTED, "linearity_6u": EXTRACTED, "startup": EXTRACTED,
    "pin_stability": EXTRACTED, "path_agreement": EXTRACTED, "reference_compliance": EXTRACTED,
    "lit_calibration": EXTRACTED, "node_leakage": EXTRACTED,
    "calibrated_gain": "model with logic", "calibrated_code": "model with logic",
    "calibration_time": "model with logic", "gain_drift": "model",
    "model_agreement": "model against extracted core", "trimmed_gain": EXTRACTED,
    "logic_bench": "logic, Icarus", "logic_unknown": "logic, Icarus",
    "flow_setup": "OpenROAD flow", "flow_hold": "OpenROAD flow", "flow_violations": "OpenROAD flow",
    "trim_low_ratio": "extracted core alone", "trim_high_ratio": "extracted core alone",
}


def read_values(path):
    """Figures per row from signoff's values.csv, as (where, value, unit) in file order."""
    rows = {}
    with open(path) as table:
        for record in csv.DictReader(table):
            value = parse_number(record["value"], f"{path}: {record['row']} at {record['where']}")
            rows.setdefault(record["row"], []).append((record["where"], value, record["unit"]))
    if not rows:
        raise MeasureError(f"{path}: no figures")
    return rows


def read_limits(paths):
    limits = {}
    for path in paths:
        with open(path, "rb") as source:
            for spec in tomllib.load(source).get("spec", []):
                limits[spec["name"]] = spec
    return limits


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


def main(arguments):
    out_path, run_label, limit_files, value_files = arguments[0], arguments[1], [], []
    for path in arguments[2:]:
        (limit_files if path.endswith(".toml") else value_files).append(path)
    limits = read_limits(limit_files)
    rows = {}
    for path in value_files:
        rows.update(read_values(path))

    summary_lines, corner_lines = [], []
    for name, spec in limits.items():
        if name not in rows:
            summary_lines.append([name, spec.get("about", ""), "", "", "", limit_text(spec), spec.get("unit", ""),
                                  "no figure in this run"])
            continue
        low, typical, high = summary(rows[name], spec)
        summary_lines.append([name, spec.get("about", ""), number(low),
                              number(typical) if typical is not None else "", number(high),
                              limit_text(spec), spec.get("unit", ""), SOURCES.get(name, "")])
        corner_lines.append([name] + [per_corner(rows[name], corner, spec) for corner in CORNERS])

    text = [f".. Generated by bench/datasheet_table.py from {run_label}. Do not edit.", "",
            f"The figures below come from {run_label}.", ""]
    text.append(list_table("Electrical characteristics", ["Row", "Condition", "Min", "Typ", "Max", "Limit",
                                                          "Unit", "Source"], summary_lines))
    text.append(list_table("Figures per corner", ["Row", "tt", "slow", "fast"], corner_lines))
    with open(out_path, "w") as out:
        out.write("\n".join(text))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (MeasureError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet_table: {error}", file=sys.stderr)
        sys.exit(1)
