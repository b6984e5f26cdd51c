# ==============================================================================
# monitor_calibration.py   Both channels calibrated on the model by the logic
# ==============================================================================
import concurrent.futures
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError  # noqa: E402
from model import characterise, couplings, need, parameters, run_icarus, run_setting, trim_order  # noqa: E402

# Each channel is its own mismatch sample. The seeds lie beyond the 20 samples
# of the model rows, so these two parts are not among those already judged.
CHANNEL_SEEDS = {"tx": 21, "rx": 22}
CODES = [0, 1, 2, 4, 8, 16]
MISMATCH_SECTIONS = ("MOSlv", "MOShv", "RES", "CAP", "HBT")


# ------------------------------------------------------------------------------
# Mismatch header
# ------------------------------------------------------------------------------

def mismatch_header(text, seed):
    """The run's plain-corner header with the kit's mismatch sections and a seed.

    Every device library that has a mismatch section must be found once, and
    the header must not already draw mismatch.
    """
    lines = text.splitlines()
    found = set()
    seeded = False
    for index, line in enumerate(lines):
        library = re.match(r"^\.lib\s+(\S*corner(\w+)\.lib)\s+(\w+)\s*$", line, re.IGNORECASE)
        if library and library[2] in MISMATCH_SECTIONS:
            if library[3].endswith("_mismatch") or library[2] in found:
                raise MeasureError(f"header: '{line}' is not one plain section")
            found.add(library[2])
            lines[index] = f".lib {library[1]} {library[3]}_mismatch"
        option = re.match(r"^(\.option\s+.*\bseed=)(\d+)\b(.*)$", line, re.IGNORECASE)
        if option:
            if seeded or option[2] != "1":
                raise MeasureError(f"header: '{line}' is not the plain run's one seed")
            seeded = True
            lines[index] = f"{option[1]}{seed}{option[3]}"
    missing = sorted(set(MISMATCH_SECTIONS) - found)
    if missing:
        raise MeasureError(f"header: no plain section for {', '.join(missing)}")
    if not seeded:
        raise MeasureError("header: no .option seed")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def channel_values(run_dir, channel, header, netlist, vdd, coupling):
    path = os.path.join(run_dir, f"header_{channel}.spice")
    with open(path, "w") as out:
        out.write(mismatch_header(open(header).read(), CHANNEL_SEEDS[channel]))
    return parameters(*characterise(run_dir, f"_{channel}", path, netlist, CODES), vdd, coupling)


def main():
    if os.environ.get("SIGNOFF_SEED", "").strip():
        raise MeasureError("the monitor bench draws its own two samples; run it at the plain corners")
    run_dir, header, netlist, vdd, _ = run_setting()

    coupling = couplings(netlist, trim_order())
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {channel: pool.submit(channel_values, run_dir, channel, header, netlist, vdd, coupling)
                for channel in CHANNEL_SEEDS}
        values = {channel: job.result() for channel, job in jobs.items()}

    for channel in CHANNEL_SEEDS:
        capacitance = values[channel]["C_FIXED"] + values[channel]["C_BIT4"]
        print(f"capacitance_code16_{channel}_pf = {1e12 * capacitance:.5f}")

    result = run_icarus(run_dir, "monitor", "monitor_tb.sv",
                        {f"monitor_tb.{channel}": values[channel] for channel in CHANNEL_SEEDS})
    names = ["cal_time_ms", "range_flags"] + [name.format(channel) for channel in CHANNEL_SEEDS
                                              for name in ("code_{}", "rate_{}_mhz", "gain_error_{}_pct")]
    for name in names:
        print(f"{name} = {need(result, name, 'monitor'):.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, KeyError, OSError) as error:
        print(f"monitor calibration bench: {error}", file=sys.stderr)
        sys.exit(1)
