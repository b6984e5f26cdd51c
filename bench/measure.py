# ==============================================================================
# measure.py   Post-processing of the converter benches
# ==============================================================================
import math
import re
import sys

# ------------------------------------------------------------------------------
# Linearity
# ------------------------------------------------------------------------------

CORE_RANGE_UA = 3.0
POINT = re.compile(r"^\s*(lin_i_ua|lin_f_mhz)\s*=\s*(\S+)\s*$")
EXPECTED = re.compile(r"^\s*lin_points\s*=\s*(\S+)\s*$")
FAILED = re.compile(r"^\s*lin_failed_ua\s*=\s*(\S+)\s*$")


class MeasureError(Exception):
    pass


def parse_number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{what}: {text} is not finite")
    return value


def read_points(log_text):
    """Pairs of (current in uA, rate in MHz), in the order the deck printed them."""
    currents, rates, expected = [], [], None
    for line in log_text.splitlines():
        match = POINT.match(line)
        if match:
            target = currents if match[1] == "lin_i_ua" else rates
            target.append(parse_number(match[2], match[1]))
        elif EXPECTED.match(line):
            expected = parse_number(EXPECTED.match(line)[1], "lin_points")
        elif FAILED.match(line):
            raise MeasureError(f"the deck could not measure the point at {FAILED.match(line)[1]} A")
    if expected is None:
        raise MeasureError("the log does not say how many points the deck runs (lin_points)")
    if len(currents) != len(rates):
        raise MeasureError(f"{len(currents)} currents but {len(rates)} rates in the log")
    if len(currents) != expected:
        raise MeasureError(f"the deck runs {expected:g} points but the log has {len(currents)}")
    if len(currents) < 3:
        raise MeasureError(f"a line fit needs at least 3 points, the log has {len(currents)}")
    for current, rate in zip(currents, rates):
        if current <= 0 or rate <= 0:
            raise MeasureError(f"point ({current} uA, {rate} MHz) is not positive")
    return list(zip(currents, rates))


def fit_line(points):
    """Slope and intercept of f = a*I + b, least squares on the relative error (f - line)/f."""
    # weighted normal equations, weight 1/f^2
    s_w = s_x = s_y = s_xx = s_xy = 0.0
    for current, rate in points:
        weight = 1.0 / rate ** 2
        s_w += weight
        s_x += weight * current
        s_y += weight * rate
        s_xx += weight * current * current
        s_xy += weight * current * rate
    determinant = s_w * s_xx - s_x * s_x
    if determinant <= 0:
        raise MeasureError("the currents do not span a line")
    slope = (s_w * s_xy - s_x * s_y) / determinant
    intercept = (s_xx * s_y - s_x * s_xy) / determinant
    return slope, intercept


def worst_deviation_pct(points, slope, intercept):
    """Largest abs(f/(a*I + b) - 1) over the points, in percent."""
    worst = 0.0
    for current, rate in points:
        line = slope * current + intercept
        if line <= 0:
            raise MeasureError(f"the fitted line is not positive at {current} uA")
        worst = max(worst, abs(rate / line - 1.0))
    return 100.0 * worst


def core_points(points):
    """The points of the specified range, 30 nA to 3 uA."""
    return [point for point in points if point[0] <= CORE_RANGE_UA * (1 + 1e-9)]


# ------------------------------------------------------------------------------
# One-point error
# ------------------------------------------------------------------------------
# After one calibration at 1 uA every other current is read with the gain of
# 1 uA, so the error is the gain at each current against the gain there.

RANGE_CURRENTS_UA = (0.03, 0.1, 0.3, 2.0, 3.0)
CALIBRATION_UA = 1.0


def point_at(points, current):
    found = [rate for i, rate in points if abs(i - current) <= 1e-6 * current]
    if len(found) != 1:
        raise MeasureError(f"{len(found)} points at {current:g} uA, expected one")
    return found[0]


def gain_errors_pct(points, currents=RANGE_CURRENTS_UA, reference=CALIBRATION_UA):
    """(f(I)/I) / (f(ref)/ref) - 1 in percent, for each current."""
    gain = point_at(points, reference) / reference
    return {current: 100.0 * ((point_at(points, current) / current) / gain - 1.0) for current in currents}


def range_error_pct(points, currents=RANGE_CURRENTS_UA, reference=CALIBRATION_UA):
    """Largest abs of the one-point gain error over the currents."""
    return max(abs(error) for error in gain_errors_pct(points, currents, reference).values())


def linearity(log_text):
    points = read_points(log_text)
    core = core_points(points)
    slope, intercept = fit_line(core)
    errors = gain_errors_pct(points)
    figures = {
        "error_pct": worst_deviation_pct(core, slope, intercept),
        "error_6u_pct": worst_deviation_pct(points, *fit_line(points)),
        "fit_slope_mhz_per_ua": slope,
        "fit_intercept_mhz": intercept,
        "range_error_pct": max(abs(error) for error in errors.values()),
    }
    for current, error in errors.items():
        figures[f"gain_error_{round(current * 1000)}n_pct"] = error
    return figures


# ------------------------------------------------------------------------------
# Start-up
# ------------------------------------------------------------------------------

def read_wrdata(path, columns):
    """ngspice wrdata of N vectors: time and value pairs; returns time and the N value lists."""
    try:
        text = open(path).read()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    time, values = [], [[] for _ in range(columns)]
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 * columns:
            raise MeasureError(f"{path}:{number}: expected {2 * columns} columns, found {len(words)}")
        row = [parse_number(word, f"{path}:{number}") for word in words]
        time.append(row[0])
        for index in range(columns):
            values[index].append(row[2 * index + 1])
    if len(time) < 2:
        raise MeasureError(f"{path}: no waveform")
    return time, values


def _crossings(time, wave, level, rising):
    """Interpolated times at which wave crosses level (a list, one per sample) in one direction."""
    found = []
    for index in range(1, len(time)):
        before = wave[index - 1] - level[index - 1]
        after = wave[index] - level[index]
        if (before < 0 <= after) if rising else (before > 0 >= after):
            share = before / (before - after)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def first_full_spike_us(time, vdd, node, spike, vdd_final, settle=2e-9):
    """Time from vdd at 90% to the first spike that starts after it and lifts the node above 0.95 vdd."""
    target = 0.9 * vdd_final
    t90 = next((t for t, v in zip(time, vdd) if v >= target), None)
    if t90 is None:
        raise MeasureError(f"vdd never reaches 90% of {vdd_final} V")
    half = [0.5 * v for v in vdd]
    rises = _crossings(time, spike, half, True)
    falls = _crossings(time, spike, half, False)
    for start in (t for t in rises if t > t90):
        end = next((t for t in falls if t > start), time[-1])
        lifted = any(n >= 0.95 * v for t, n, v in zip(time, node, vdd) if start <= t <= end + settle)
        if lifted:
            return 1e6 * (start - t90)
    raise MeasureError("no spike after vdd reached 90% reset the node above 0.95 vdd")


def startup(vdd_final, paths):
    results = []
    for path in paths:
        time, (vdd, node, spike) = read_wrdata(path, 3)
        results.append(first_full_spike_us(time, vdd, node, spike, vdd_final))
    return results


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(arguments):
    if len(arguments) >= 2 and arguments[0] == "linearity":
        try:
            text = open(arguments[1]).read()
        except OSError as error:
            raise MeasureError(f"{arguments[1]}: {error.strerror}") from None
        for name, value in linearity(text).items():
            print(f"{name} = {value:.6g}")
    elif len(arguments) >= 3 and arguments[0] == "startup":
        for value in startup(parse_number(arguments[1], "vdd"), arguments[2:]):
            print(f"first_spike_us = {value:.6g}")
    else:
        raise MeasureError("usage: measure.py linearity RUN_LOG | startup VDD FILE...")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasureError as error:
        print(f"measure.py: error: {error}", file=sys.stderr)
        sys.exit(1)
