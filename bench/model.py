# ==============================================================================
# model.py   Model bench: block characterisation, calibration, comparison
# ==============================================================================
import os
import re
import shutil
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, gain_errors_pct, parse_number, range_error_pct  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECKS = os.path.join(ROOT, "bench", "model")
CONVERTER = os.path.join(ROOT, "circuit", "converter.spice")
CORE = os.path.join(ROOT, "circuit", "core.spice")
BENCH_CURRENT = 1e-6
RANGE_CURRENTS = (30e-9, 3e-6)
LEAK_LEVELS = 5
SEGMENTS = 16
DRIFT_TEMPS = (-20.0, 25.0, 85.0)
CALIBRATION_TEMP = 25.0

COUPLING = re.compile(r"^C\S*\s+(\S*bot([0-4]))\s+(\S*bot([0-4]))\s+(\S+)\s*$")
FIGURE = re.compile(r"^\s*([A-Za-z]\w*)\s*=\s*(\S+)\s*$")
# A failed operating point that ngspice replaced by a transient one fails too,
# because it can leave the pulse generator's latch in a wrong state.
FAILED = re.compile(r"a measure failed|Error:|Simulation interrupted|[Tt]imestep too small|"
                    r"Transient op")
DRIFT_NAMES = {-20.0: "cold", 25.0: "room", 85.0: "hot"}


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def read_figures(text, where):
    """Every 'name = number' line of a log. A failed measure or a simulator error fails."""
    figures = {}
    for line in text.splitlines():
        if FAILED.search(line):
            raise MeasureError(f"{where}: {line.strip()}")
        match = FIGURE.match(line)
        if match:
            figures[match[1]] = match[2]
    return figures


def need(figures, name, where):
    if name not in figures:
        raise MeasureError(f"{where}: no figure {name}")
    return parse_number(figures[name], f"{where} {name}")


def converter_body(path, renames=None):
    """Instances and wire loads of the converter's subcircuit, with vss as ground.

    renames maps an instance name to {net: new net}, for a deck that holds one
    pin of one block apart (the reset held open, for example).
    """
    renames = {name.upper(): nets for name, nets in (renames or {}).items()}
    inside, ports, lines = False, None, []
    for line in open(path).read().splitlines():
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == "converter":
            inside, ports = True, words[2:]
            continue
        if inside and words[0].lower() == ".ends":
            inside = False
            continue
        if not inside:
            continue
        if words[0].startswith("."):
            raise MeasureError(f"{path}: '{words[0]}' inside the converter is not read here")
        model_at = max(index for index, word in enumerate(words) if "=" not in word)
        nets = words[1:model_at]
        if words[0][0].upper() not in "XCR" or not nets:
            raise MeasureError(f"{path}: '{line.strip()}' is not an instance this bench reads")
        changed = renames.pop(words[0].upper(), {})
        nets = [changed.get(net, net) for net in nets]
        nets = ["0" if net == "vss" else net for net in nets]
        lines.append(" ".join([words[0]] + nets + words[model_at:]))
    if ports is None:
        raise MeasureError(f"{path}: no .subckt converter")
    if inside:
        raise MeasureError(f"{path}: the converter has no .ends")
    if "vss" not in ports:
        raise MeasureError(f"{path}: the converter has no vss port")
    if renames:
        raise MeasureError(f"{path}: no instance {', '.join(sorted(renames))} in the converter")
    return lines


def converter_lines(marker, path):
    """The converter's body for a '* @converter [INSTANCE:net=new ...]' line of a deck."""
    renames = {}
    for word in marker.split()[2:]:
        match = re.match(r"^(\w+):(\w+)=(\w+)$", word)
        if not match:
            raise MeasureError(f"'{marker}': '{word}' is not INSTANCE:net=new")
        renames.setdefault(match[1], {})[match[2]] = match[3]
    return ["* converter.spice, read by bench/model.py"] + converter_body(path, renames)


def write_deck(template, out_path, includes, codes=None, settings=None, converter=CONVERTER):
    lines = open(os.path.join(DECKS, template)).read().splitlines()
    body = []
    for line in lines[1:]:
        if line.startswith("* @converter"):
            body.extend(converter_lines(line, converter))
            continue
        setting = re.match(r"^let (\w+) = \S+\s*$", line)
        if settings and setting and setting[1] in settings:
            line = f"let {setting[1]} = {settings[setting[1]]:.6g}"
        include = re.match(r"^\.include\s+(\S+)\s*$", line)
        if include and not os.path.isabs(include[1]):
            target = os.path.normpath(os.path.join(DECKS, include[1]))
            if os.path.exists(target):
                line = f".include {target}"
        if codes is not None and re.match(r"^set codes = \(", line):
            line = "set codes = ( " + " ".join(str(code) for code in codes) + " )"
        body.append(line)
    head = [lines[0]] + [f".include {path}" for path in includes]
    with open(out_path, "w") as deck:
        deck.write("\n".join(head + body) + "\n")


def simulate(run_dir, name, template, header, netlist, codes=None, settings=None):
    deck = os.path.join(run_dir, f"{name}.sp")
    log = os.path.join(run_dir, f"{name}.log")
    write_deck(template, deck, [header, netlist], codes, settings)
    with open(log, "w") as out:
        status = subprocess.run(["ngspice", "-b", deck], cwd=run_dir, stdout=out,
                                stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise MeasureError(f"{name}: ngspice exited with {status}, see {log}")
    return read_figures(open(log).read(), name)


def temperature_header(header, run_dir, temp):
    """Copy of the run's header at another temperature."""
    text = open(header).read()
    if not re.search(r"^\.temp\s+\S+\s*$", text, re.MULTILINE):
        raise MeasureError(f"{header}: no .temp line")
    path = os.path.join(run_dir, f"header_{temp:+.0f}.spice")
    with open(path, "w") as out:
        out.write(re.sub(r"^\.temp\s+\S+\s*$", f".temp {temp:g}", text, flags=re.MULTILINE))
    return path


# ------------------------------------------------------------------------------
# Model parameters from the block decks
# ------------------------------------------------------------------------------

def between(v, levels, values):
    """Piecewise-linear in node voltage, flat outside the levels, as in the model."""
    if v <= levels[0]:
        return values[0]
    for index in range(1, len(levels)):
        if v <= levels[index]:
            low, high = levels[index - 1], levels[index]
            return values[index - 1] + (values[index] - values[index - 1]) * (v - low) / (high - low)
    return values[-1]


def leak_table(values, code):
    """Leakage levels and values at a code: the code 0 table, plus one share for each enabled bit.

    An enabled bit's plate sits at vss, so its plate-short gates leak from the
    node; a disabled bit's plate switch has its middle lifted and leaks nothing.
    """
    enabled = bin(code & 31).count("1")
    levels = [values[f"V_LEAK{index}"] for index in range(LEAK_LEVELS)]
    leaks = [values[f"LEAK{index}"] + enabled * values[f"LEAK_PER_BIT{index}"] for index in range(LEAK_LEVELS)]
    return levels, leaks


def mean_current(current, start, threshold, levels, leaks):
    """Current that gives the ramp time over the swing, 1 / mean(1 / I(v))."""
    total = 0.0
    for segment in range(SEGMENTS):
        v = start - (segment + 0.5) / SEGMENTS * (start - threshold)
        total += 1.0 / (current + between(v, levels, leaks))
    return SEGMENTS / total


def trim_order(converter=CONVERTER, core=CORE):
    """Converter trim pin driving each of the core's trim inputs, as {core bit: pin bit}."""
    ports = None
    for line in open(core):
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == "core":
            ports = words[2:]
    if ports is None:
        raise MeasureError(f"{core}: no .subckt core")
    instance = [line.split() for line in converter_body(converter) if line.split()[-1] == "core"]
    if len(instance) != 1 or len(instance[0]) != len(ports) + 2:
        raise MeasureError(f"{converter}: expected one core instance with {len(ports)} pins")
    order = {}
    for port, net in zip(ports, instance[0][1:-1]):
        core_bit, pin_bit = re.match(r"^trim([0-4])$", port), re.match(r"^trim([0-4])$", net)
        if core_bit:
            if not pin_bit:
                raise MeasureError(f"{converter}: the core's {port} is driven by {net}, not a trim pin")
            order[int(core_bit[1])] = int(pin_bit[1])
    if sorted(order) != list(range(5)) or sorted(order.values()) != list(range(5)):
        raise MeasureError(f"{converter}: the trim pins do not map one to one onto the core, {order}")
    return order


def couplings(netlist, order=None):
    """Capacitance between the bottom plates of two trim bits, from the netlist's own capacitors.

    The plates are named by the core's bits and the result by the converter's
    trim pins, through order (core bit to pin bit).
    """
    order = order or {bit: bit for bit in range(5)}
    values = {f"C_COUPLE_{low}{high}": 0.0 for low in range(5) for high in range(low + 1, 5)}
    for line in open(netlist):
        match = COUPLING.match(line)
        if match and match[2] != match[4]:
            low, high = sorted((order[int(match[2])], order[int(match[4])]))
            values[f"C_COUPLE_{low}{high}"] += parse_capacitance(match[5])
    return values


def parse_capacitance(text):
    scale = {"f": 1e-15, "a": 1e-18, "p": 1e-12}
    if text[-1:].lower() in scale:
        return parse_number(text[:-1], "capacitor") * scale[text[-1:].lower()]
    return parse_number(text, "capacitor")


def parameters(node, charge, trip, vdd, coupling):
    """Model parameters from the figures of the node, charge and trip decks."""
    levels = [vdd * need(node, f"level_{index}", "node") for index in range(3)]
    leaks = [need(node, f"leak_{index}", "node") for index in range(3)]
    photo = [(need(node, f"photo_{index}", "node") - leaks[index]) / BENCH_CURRENT for index in range(3)]
    reference = [(need(node, f"reference_{index}", "node") - leaks[index]) / BENCH_CURRENT
                 for index in range(3)]

    values = dict(coupling)
    for index in range(LEAK_LEVELS):
        none = need(node, f"leak0_{index}", "node")
        values[f"V_LEAK{index}"] = vdd * need(node, f"leak_level_{index}", "node")
        values[f"LEAK{index}"] = none
        values[f"LEAK_PER_BIT{index}"] = need(node, f"leak16_{index}", "node") - none

    # C = Q / (start - vth)
    def capacitance_at(code):
        swing = need(charge, f"start_{code}", "charge") - need(charge, f"threshold_{code}", "charge")
        return measured_charge(charge, code, *leak_table(values, code)) / swing

    # A bit switched on alone also adds its coupling to every other bit
    fixed = capacitance_at(0)
    values["C_FIXED"] = fixed
    for bit in range(5):
        shared = sum(value for key, value in coupling.items() if str(bit) in key[-2:])
        values[f"C_BIT{bit}"] = capacitance_at(1 << bit) - fixed - shared
    # The node starts at vdd plus a charge over the node capacitance: the
    # release kick, less what each enabled bit's plate gives back while its
    # switch pulls it to vss after the release. Each bit's share is additive.
    values["V_SUPPLY"] = vdd
    values["KICK_FIXED"] = (need(charge, "start_0", "charge") - vdd) * fixed
    for bit in range(5):
        start = need(charge, f"start_{1 << bit}", "charge")
        values[f"KICK_BIT{bit}"] = (start - vdd) * capacitance_at(1 << bit) - values["KICK_FIXED"]
    values.update({
        "V_THRESHOLD": need(charge, "threshold_16", "charge"),
        "T_RESET_LOW": need(charge, "reset_0", "charge"),
        "T_RESET_HIGH": need(charge, "reset_16", "charge"),
        "PULSE_WIDTH": need(charge, "width_16", "charge"),
        "V_LOW": levels[0], "V_MID": levels[1], "V_HIGH": levels[2],
        "GAIN_PHOTO_LOW": photo[0], "GAIN_PHOTO_MID": photo[1], "GAIN_PHOTO_HIGH": photo[2],
        "GAIN_REF_LOW": reference[0], "GAIN_REF_MID": reference[1], "GAIN_REF_HIGH": reference[2],
    })
    for index, name in enumerate(("LOW", "MID", "HIGH")):
        values[f"I_TRIP_{name}"] = need(trip, f"trip_current_{index}", "trip")
        values[f"T_TRIP_{name}"] = need(trip, f"trip_delay_{index}", "trip")
    for bit in range(5):
        if values[f"C_BIT{bit}"] <= 0:
            raise MeasureError(f"charge: C_BIT{bit} is {values[f'C_BIT{bit}']:.4g} F, not positive")
    return values


def measured_charge(charge, code, levels, leaks):
    """Charge of one ramp in the charge deck: the bench current, with the leakage, over the ramp time."""
    start = need(charge, f"start_{code}", "charge")
    threshold = need(charge, f"threshold_{code}", "charge")
    return need(charge, f"ramp_{code}", "charge") * mean_current(BENCH_CURRENT, start, threshold, levels, leaks)


def model_charge(values, code):
    """Charge per period of the model's equations, for the checks printed here."""
    bits = [(code >> bit) & 1 for bit in range(5)]

    def capacitance(bits):
        total = values["C_FIXED"] + sum(values[f"C_BIT{bit}"] for bit in range(5) if bits[bit])
        for low in range(5):
            for high in range(low + 1, 5):
                if bits[low] != bits[high]:
                    total += values[f"C_COUPLE_{low}{high}"]
        return total

    c = capacitance(bits)
    kick = values["KICK_FIXED"] + sum(values[f"KICK_BIT{bit}"] for bit in range(5) if bits[bit])
    start = values["V_SUPPLY"] + kick / c
    return c * (start - values["V_THRESHOLD"])


def characterise(run_dir, tag, header, netlist, codes):
    node = simulate(run_dir, f"node{tag}", "node.sp", header, netlist)
    trip = simulate(run_dir, f"trip{tag}", "trip.sp", header, netlist)
    charge = simulate(run_dir, f"charge{tag}", "charge.sp", header, netlist, codes)
    return node, charge, trip


def deviation_pct(value, reference):
    if reference <= 0:
        raise MeasureError(f"reference rate {reference:g} is not positive")
    return 100 * (value / reference - 1)


def worst_signed(values):
    """The value of largest magnitude, with its sign."""
    values = list(values)
    if not values:
        raise MeasureError("no values to compare")
    return max(values, key=abs)


def drift_pct(rates, room):
    """Spread of the gain over temperature, against the gain at the calibration temperature."""
    if len(rates) < 2 or room not in rates:
        raise MeasureError("drift needs the calibration temperature and one more")
    return 100 * (max(rates.values()) - min(rates.values())) / rates[room]


# ------------------------------------------------------------------------------
# Calibration in Icarus
# ------------------------------------------------------------------------------

def run_icarus(run_dir, name, testbench, models, overrides=()):
    """Runs a testbench with the logic, each model instance given its figures by defparam.

    models maps an instance path (model_tb.model) to its parameter values.
    """
    sources = [os.path.join(ROOT, "model", "converter_model.sv"),
               os.path.join(ROOT, "logic", "calibration.sv"),
               os.path.join(ROOT, "model", testbench)]
    defparams = os.path.join(run_dir, f"{name}_parameters.sv")
    with open(defparams, "w") as out:
        out.write(f"// Written by bench/{os.path.basename(sys.argv[0])} from this run's block simulations\n")
        out.write("module model_parameters;\n")
        for instance, values in models.items():
            for key, value in sorted(values.items()):
                out.write(f"    defparam {instance}.{key} = {value:.9e};\n")
        out.write("endmodule\n")
    sources.append(defparams)
    binary = os.path.join(run_dir, f"{name}.vvp")
    log = os.path.join(run_dir, f"{name}.log")
    with open(log, "w") as out:
        compiled = subprocess.run(["iverilog", "-g2012", "-o", binary] + list(overrides) + sources,
                                  stdout=out, stderr=subprocess.STDOUT).returncode
        if compiled != 0:
            raise MeasureError(f"{name}: iverilog exited with {compiled}, see {log}")
        status = subprocess.run(["vvp", "-n", binary], cwd=run_dir, stdout=out,
                                stderr=subprocess.STDOUT).returncode
    text = open(log).read()
    if status != 0 or re.search(r"^FAIL", text, re.MULTILINE):
        raise MeasureError(f"{name}: the calibration run failed, see {log}")
    return read_figures(text, name)


def calibrate(run_dir, name, values, force_code=-1, current=None):
    overrides = [f"-Pmodel_tb.FORCE_CODE={force_code}"]
    if current is not None:
        overrides.append(f"-Pmodel_tb.I_PHOTO={current:.6e}")
    return run_icarus(run_dir, name, "model_tb.sv",
                      {"model_tb.model": values, "model_tb.mid_code": values}, overrides)


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def run_setting():
    """The run's folder, header, netlist, supply and temperature, with the kit's .spiceinit in the folder."""
    run_dir = os.environ["SIGNOFF_DIR"]
    # the kit's .spiceinit finds its device models through PDK
    os.environ["PDK"] = "ihp-sg13g2"
    shutil.copy(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit"),
                run_dir)
    return (run_dir, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
            parse_number(os.environ["SIGNOFF_VDD"], "SIGNOFF_VDD"),
            parse_number(os.environ["SIGNOFF_TEMP"], "SIGNOFF_TEMP"))


def block_model(run_dir, header, netlist, vdd, codes):
    """Block decks at the run's corner, their model parameters, and the calibration on the model."""
    coupling = couplings(netlist, trim_order())
    node, charge, trip = characterise(run_dir, "", header, netlist, codes)
    values = parameters(node, charge, trip, vdd, coupling)
    result = calibrate(run_dir, "calibration", values)
    return coupling, (node, charge, trip), values, result


def transistor_rate(run_dir, header, netlist, code, current):
    """Whole converter on transistors at one code and photocurrent, in MHz."""
    figures = simulate(run_dir, f"converter_{code}_{1e9 * current:.0f}n", "converter.sp", header, netlist,
                       settings={"run_code": code, "run_current": current})
    return need(figures, "rate", f"converter at code {code}, {current:g} A") / 1e6


def model_bench(run_dir, header, netlist, vdd, temp, sampled):
    """Calibration on the model; in plain runs also the comparison at 1 uA and the drift."""
    # Code 31 only in the plain runs, for reset completion and the check on
    # adding up the bits
    codes = [0, 1, 2, 4, 8, 16] + ([] if sampled else [31])
    coupling, (node, charge, trip), values, result = block_model(run_dir, header, netlist, vdd, codes)

    for key in sorted(values):
        print(f"# {key} = {values[key]:.6e}")
    print(f"capacitance_code16_pf = {1e12 * (values['C_FIXED'] + values['C_BIT4']):.5f}")
    print(f"trip_1u_ns = {1e9 * values['T_TRIP_MID']:.4f}")
    print(f"trip_loop_1u_ns = {1e9 * need(charge, 'trip_16', 'charge'):.4f}")
    print(f"reference_gain = {values['GAIN_REF_MID']:.6f}")

    code = int(need(result, "code", "calibration"))
    print(f"code = {code}")
    print(f"cal_time_ms = {need(result, 'cal_time_ms', 'calibration'):.4f}")
    print(f"gain_error_pct = {need(result, 'gain_error_pct', 'calibration'):.4f}")
    model_mid = need(result, "rate_code16_mhz", "calibration")
    model_calibrated = need(result, "rate_mhz", "calibration")
    print(f"model_rate_code16_mhz = {model_mid:.6f}")

    if sampled:
        return 0

    # Reset completion at the largest code, and the model's charge there
    measured = measured_charge(charge, 31, *leak_table(values, 31))
    print(f"charge_code31_error_pct = {100 * (model_charge(values, 31) / measured - 1):.4f}")
    print(f"start_below_vdd_code31_mv = {1e3 * (vdd - need(charge, 'start_31', 'charge')):.2f}")

    # Whole converter on transistors at 1 uA, code 16 and the calibrated code,
    # one ngspice at a time
    transistor_mid = transistor_rate(run_dir, header, netlist, 16, BENCH_CURRENT)
    transistor_calibrated = (transistor_mid if code == 16 else
                             transistor_rate(run_dir, header, netlist, code, BENCH_CURRENT))
    print(f"transistor_rate_code16_mhz = {transistor_mid:.6f}")
    print(f"transistor_rate_calibrated_mhz = {transistor_calibrated:.6f}")
    print(f"agreement_pct = {deviation_pct(model_mid, transistor_mid):.4f}")
    print(f"agreement_calibrated_pct = {deviation_pct(model_calibrated, transistor_calibrated):.4f}")
    print(f"trimmed_gain_error_pct = {deviation_pct(transistor_calibrated, BENCH_CURRENT * 1e6):.4f}")

    # Block decks at the other temperatures, for the static trip and the drift
    drift_runs = {t: characterise(run_dir, f"_{t:+.0f}", temperature_header(header, run_dir, t), netlist,
                                  codes[:-1])
                  for t in DRIFT_TEMPS if abs(t - temp) > 0.5}
    drift_values = {t: parameters(*figures, vdd, coupling) for t, figures in drift_runs.items()}
    drift_values[temp] = values
    drift_runs[temp] = (node, charge, trip)

    # Static trip over temperature: node level at the trip at 30 nA, against vth
    for t in DRIFT_TEMPS:
        offset = need(drift_runs[t][2], "trip_offset_0", f"trip at {t:g} C")
        print(f"trip_offset_{DRIFT_NAMES[t]}_mv = {1e3 * offset:.3f}")

    # Drift: one calibration at 25 C, then the same code at every temperature
    drift_code = code
    if abs(temp - CALIBRATION_TEMP) > 0.5:
        drift_code = int(need(calibrate(run_dir, "calibration_25", drift_values[CALIBRATION_TEMP]),
                              "code", "calibration_25"))
    rates = {}
    for t in DRIFT_TEMPS:
        forced = calibrate(run_dir, f"drift_{t:+.0f}", drift_values[t], drift_code)
        rates[t] = need(forced, "rate_mhz", f"drift {t:g} C")
        print(f"drift_rate_{DRIFT_NAMES[t]}_mhz = {rates[t]:.6f}")
    print(f"drift_code = {drift_code}")
    print(f"drift_pct = {drift_pct(rates, CALIBRATION_TEMP):.4f}")
    return 0


def range_bench(run_dir, header, netlist, vdd):
    """One calibration at 1 uA, then 30 nA and 3 uA at the same code, on transistors and on the model."""
    _, _, values, result = block_model(run_dir, header, netlist, vdd, [0, 1, 2, 4, 8, 16])
    code = int(need(result, "code", "calibration"))
    print(f"code = {code}")

    points = []
    agreements = []
    for current in (BENCH_CURRENT,) + RANGE_CURRENTS:
        transistor = transistor_rate(run_dir, header, netlist, code, current)
        points.append((1e6 * current, transistor))
        if current == BENCH_CURRENT:
            print(f"transistor_rate_calibrated_mhz = {transistor:.6f}")
            continue
        label = f"{1e9 * current:.0f}n"
        model_rate = need(calibrate(run_dir, f"range_{label}", values, code, current), "rate_mhz",
                          f"model at {current:g} A")
        agreements.append(deviation_pct(model_rate, transistor))
        print(f"transistor_rate_calibrated_{label}_mhz = {transistor:.6f}")
        print(f"model_rate_calibrated_{label}_mhz = {model_rate:.6f}")
        print(f"range_agreement_{label}_pct = {agreements[-1]:.4f}")
    range_currents = tuple(1e6 * current for current in RANGE_CURRENTS)
    for current, error in gain_errors_pct(points, range_currents, 1e6 * BENCH_CURRENT).items():
        print(f"gain_error_calibrated_{1e3 * current:.0f}n_pct = {error:.4f}")
    print(f"range_error_calibrated_pct = {range_error_pct(points, range_currents, 1e6 * BENCH_CURRENT):.4f}")
    print(f"range_agreement_pct = {worst_signed(agreements):.4f}")
    return 0


def main(arguments):
    """model.py runs the model bench; model.py range runs the range bench, at plain corners only."""
    run_dir, header, netlist, vdd, temp = run_setting()
    sampled = bool(os.environ.get("SIGNOFF_SEED", "").strip())
    if arguments == ["range"]:
        if sampled:
            raise MeasureError("the range bench runs at the plain corners")
        return range_bench(run_dir, header, netlist, vdd)
    if arguments:
        raise MeasureError("usage: model.py [range]")
    return model_bench(run_dir, header, netlist, vdd, temp, sampled)


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (MeasureError, KeyError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
