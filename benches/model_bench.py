# Nanrail model bench

import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import measure
import trim_search
from trim_search import BenchError, number, progress

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import nanrail as model  # noqa: E402

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"

# Fitted geometries: name, polarity, W, L, unit line, weak and two working currents in units, source-bulk voltages
FITS = [
    ("npair", "n", 12.5, 8, "n", (0.0125, 0.625, 2.5), (0.0, 1.0, 2.0)),
    ("ppair", "p", 30, 6, "p", (0.0125, 0.625, 2.5), (0.0,)),
    ("ntail", "n", 10, 4, "n", (0.025, 1.25, 5.0), (0.0,)),
    ("ptail", "p", 25, 4, "p", (0.025, 1.25, 5.0), (0.0,)),
    ("nfold", "n", 18.75, 15, "n", (0.025, 1.25, 5.0), (0.0,)),
    ("pmirror", "p", 30, 8, "p", (0.0375, 1.875, 7.5), (0.0,)),
]

# Tail, fold and mirror units are 1.25 times as wide as the bias units that set their gates
UNIT_SCALE = 1.25

# Off devices of the P pair and P monitor, whose gates rise above their sources and wells while out slews
_, _, P_WIDTH, P_LENGTH, *_ = next(fit for fit in FITS if fit[0] == "ppair")
OFF_DEVICES = [("ppair", P_WIDTH, P_LENGTH), ("pmonitor", P_WIDTH * model.MONITOR_WIDTH_RATIO, P_LENGTH)]
GATE_VOLTAGES = (-0.9, -0.6, -0.3, 0.0, 0.3, 0.6, 0.9, 1.2, 1.5)

# Miller capacitors as drawn, two of them
MILLER_SIDE = 34.3
MILLER_COUNT = 2
LOAD = 100e-12
# Both driver gates move together through the class-AB pair, so their gate capacitances add up at the stage input.
# The drivers are every finger with its gate on pdrv or ndrv and its channel between out and its rail, found by
# their nets, because an extracted output stage names its devices by number.
DRIVER_GATES = {"pdrv": ("vdd", PFET), "ndrv": ("vss", NFET)}
DRIVER_FINGERS = {PFET: 13, NFET: 8}

# The correction of a part trimmed at the end of the range, for the drift figure
FULL_CORRECTION = 8e-3
DRIFT_TEMPERATURES = (0.0, 110.0)
DRIFT_CORNER = "tt"
TRIM_TEMPERATURE = 27.0

# Frequency of the .noise comparison, well inside the loop bandwidth
NOISE_FREQUENCY = 2e5

POINT_LINE = re.compile(r"^model point (\S+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)\s*$", re.M)
MACRO_LINE = re.compile(r"^model macro (\S+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)\s*$", re.M)
CAP_LINE = re.compile(r"^model miller (\S+)\s*$", re.M)
GATE_LINE = re.compile(r"^model gate (\S+) (\S+) (\S+) (\S+)\s*$", re.M)
# Figures go to a file of each deck's own, because ngspice's notes on stderr can break a line of the log
OPS_RESULTS = "model_ops_results.txt"
NOISE_RESULTS = "model_noise_results.txt"

# The transistor UGF sweep runs in this many parts side by side with the other decks, one ngspice each
UGF_PARTS = 2

NOISE_LINE = re.compile(r"^model noise (\S+)\s*$", re.M)

# The slew bench's own step, 0.2 V to vdd - 0.2 V, and the figures that its deck echoes
SLEW_REST = 0.2
SLEW_STEP_TOLERANCE = 0.01
SLEW_FIGURES = ("slew_rise_vus", "slew_fall_vus", "slew_step_v")


def instance(name, polarity, width, length, drain, gate, source, bulk):
    area = f"ad={0.29 * width:.4g} as={0.29 * width:.4g} pd={2 * width + 0.58:.4g} ps={2 * width + 0.58:.4g}"
    model_name = NFET if polarity == "n" else PFET
    return f"x{name} {drain} {gate} {source} {bulk} {model_name} w={width} l={length} {area}"


def fitted_instances():
    """Every fitted device: its tag, geometry, unit line, current in units and source-bulk voltage."""
    for name, polarity, width, length, unit, currents, sources in FITS:
        for source_index, vsb in enumerate(sources):
            for current_index, units in enumerate(currents):
                yield f"{name}_{source_index}_{current_index}", name, polarity, width, length, unit, units, vsb


def drivers(netlist):
    """Device path and model of each driver finger of the output stage in the netlist that signoff gives."""
    text = Path(netlist).read_text().replace("\n+", " ")
    found = re.search(r"^\.subckt nanrail_output\b.*?^\.ends", text, re.M | re.S | re.I)
    if not found:
        raise BenchError(f"no nanrail_output in {netlist}")
    fingers = []
    for line in found.group(0).splitlines()[1:]:
        words = line.split("$")[0].split()
        if len(words) < 6 or not words[0].lower().startswith("x"):
            continue
        drain, gate, source, _, device = words[1:6]
        rail, kind = DRIVER_GATES.get(gate, (None, None))
        if device == kind and {drain, source} == {"out", rail}:
            fingers.append((f"xdut.xout.{words[0].lower()}", device))
    counts = {kind: sum(device == kind for _, device in fingers) for kind in DRIVER_FINGERS}
    if counts != DRIVER_FINGERS:
        raise BenchError(f"found {counts[PFET]} P and {counts[NFET]} N driver fingers in nanrail_output, "
                         f"not {DRIVER_FINGERS[PFET]} and {DRIVER_FINGERS[NFET]}")
    return fingers


def fit_lines():
    """Diode-connected copies of each fitted geometry, fed from current sources."""
    lines = ["", "* Fitted devices, diode-connected", "vfit fit 0 5", "vfitp fitp 0 {vdd}"]
    for tag, _, polarity, width, length, _, _, vsb in fitted_instances():
        node = f"d_{tag}"
        if polarity == "n":
            source = "0" if vsb == 0 else f"s_{tag}"
            if vsb:
                lines.append(f"vs_{tag} s_{tag} 0 {vsb}")
            lines.append(instance(tag, "n", width, length, node, node, source, "0"))
            lines.append(f"i_{tag} fit {node} 12u")
        else:
            lines.append(instance(tag, "p", width, length, node, node, "fitp", "fitp"))
            lines.append(f"i_{tag} {node} 0 12u")
    return lines


def unit_lines():
    """Copies of the bias units on nb and pb and of the DAC reference units on psl, each drain held where the
    original's drain sits."""
    return ["", "* Bias and DAC reference unit copies, which read the same currents from a schematic or an extracted leaf",
            "eunit_n unit_n_drain 0 xdut.nb 0 1",
            instance("unit_n", "n", 8, 4, "unit_n_drain", "xdut.nb", "0", "0"),
            "eunit_p unit_p_drain 0 xdut.pb 0 1",
            instance("unit_pa", "p", 10, 4, "unit_p_drain", "xdut.pb", "vdd", "vdd"),
            instance("unit_pb", "p", 10, 4, "unit_p_drain", "xdut.pb", "vdd", "vdd"),
            "edac dac_drain 0 xdut.idac 0 1",
            *[instance(f"dac{unit}", "p", 2, 16, "dac_drain", "xdut.psl", "vdd", "vdd") for unit in range(1, 5)]]


def gate_lines():
    """Off copies of the P pair and monitor devices, each gate a set voltage above its source and well."""
    lines = ["", "* Off P devices, gates above source and well", "vgated gated 0 {vdd-1}"]
    for name, width, length in OFF_DEVICES:
        for index, voltage in enumerate(GATE_VOLTAGES):
            tag = f"{name}_off_{index}"
            lines += [f"vg_{tag} g_{tag} fitp dc {voltage:g}",
                      instance(tag, "p", width, length, "gated", f"g_{tag}", "fitp", "fitp")]
    return lines


def deck_lines(where, temperatures):
    """Macro at mid-supply, the fitted devices and a Miller capacitor, at each temperature."""
    fingers = drivers(where.netlist)
    lines = trim_search.macro_lines(where)
    lines += ["", "* KLU solves this circuit about a third faster than the default sparse solver, and each",
              "* operating point starts at gmin stepping, as plain Newton iteration has not converged on the macro",
              ".option klu noopiter"]
    lines += ["", "* Buffer at mid-supply, untrimmed", "rfeedback inn out 1m", "vtm tm 0 0"]
    lines += [f"v{pin} {pin} 0 0" for pin in trim_search.ALL_PINS]
    lines += fit_lines()
    lines += unit_lines()
    lines += gate_lines()
    lines += ["", "* One Miller capacitor as drawn",
              f"xmiller mill 0 sky130_fd_pr__cap_mim_m3_1 w={MILLER_SIDE} l={MILLER_SIDE}", "vmill mill 0 dc 0 ac 1"]

    lines += [".control", "set num_threads=1"]
    lines += ["ac lin 1 1meg 1meg", "let cmill = abs(imag(i(vmill))) / (2 * pi * 1e6)",
              f'echo "model miller $&cmill" >> {OPS_RESULTS}']
    for temperature in temperatures:
        lines += ["", "* Bias units at this temperature", f"option temp={temperature:g}", "op"]
        lines += [f"let unit_n = abs(@m.xunit_n.m{NFET}[id])",
                  f"let unit_p = abs(@m.xunit_pa.m{PFET}[id]) + abs(@m.xunit_pb.m{PFET}[id])",
                  "let dac = " + " + ".join(f"abs(@m.xdac{unit}.m{PFET}[id])" for unit in range(1, 5)),
                  "let gm_out = " + " + ".join(f"abs(@m.{name}.m{device}[gm])" for name, device in fingers),
                  "let gate = " + " + ".join(f"abs(@m.{name}.m{device}[cgg])" for name, device in fingers),
                  "let overlap = " + " + ".join(f"abs(@m.{name}.m{device}[cgdo])" for name, device in fingers),
                  f'echo "model macro {temperature:g} $&unit_n $&unit_p $&dac $&gm_out $&gate $&overlap" >> {OPS_RESULTS}']
        lines += ["", "* Fitted devices at their currents"]
        for tag, _, _, _, _, unit, units, _ in fitted_instances():
            lines += [f"let fit_current = {units} * unit_{unit}", f"alter i_{tag} dc = $&fit_current"]
        lines += ["op"]
        for tag, name, polarity, _, _, _, _, vsb in fitted_instances():
            device = f"@m.x{tag}.m{NFET if polarity == 'n' else PFET}"
            vgs = f"v(d_{tag}) - {vsb}" if polarity == "n" else f"v(fitp) - v(d_{tag})"
            lines += [f"let vgs = {vgs}", f"let gm = abs({device}[gm])", f"let id = abs({device}[id])",
                      f"let vdsat = abs({device}[vdsat])",
                      f'echo "model point {temperature:g} {name} {vsb:g} $&id $&gm $&vgs $&vdsat" >> {OPS_RESULTS}']
        for name, _, _ in OFF_DEVICES:
            for index, voltage in enumerate(GATE_VOLTAGES):
                device = f"@m.x{name}_off_{index}.m{PFET}"
                lines += [f"let cgate = abs({device}[cgs] + {device}[cgb])",
                          f'echo "model gate {temperature:g} {name} {voltage:g} $&cgate" >> {OPS_RESULTS}']
    lines += [".endc"]
    return lines


def parse_points(text):
    """Fitted-device points by temperature, name and source voltage, and the macro figures by temperature."""
    points = {}
    for temperature, name, vsb, current, gm, vgs, vdsat in POINT_LINE.findall(text):
        key = (number(temperature, "temperature"), name, number(vsb, "source voltage"))
        points.setdefault(key, []).append((number(current, f"{name} current"), number(gm, f"{name} gm"),
                                           number(vgs, f"{name} vgs"), number(vdsat, f"{name} vdsat")))
    macros = {}
    for temperature, unit_n, unit_p, dac, gm_out, gate, overlap in MACRO_LINE.findall(text):
        macros[number(temperature, "temperature")] = {
            "unit_n": number(unit_n, "N unit current"), "unit_p": number(unit_p, "P unit current"),
            "dac": number(dac, "DAC reference"), "gm_out": number(gm_out, "driver gm"), "gate": number(gate, "driver gate"),
            "overlap": number(overlap, "driver gate-drain")}
    caps = CAP_LINE.findall(text)
    if len(caps) != 1:
        raise BenchError(f"the deck printed {len(caps)} Miller capacitances, not 1")
    return points, macros, number(caps[0], "Miller capacitance")


def parse_gates(text, temperature):
    """Gate curves of the off P pair and P monitor devices at one temperature."""
    found = {name: [] for name, _, _ in OFF_DEVICES}
    for line_temperature, name, voltage, capacitance in GATE_LINE.findall(text):
        if name not in found:
            raise BenchError(f"gate line of an unknown device {name!r}")
        if number(line_temperature, "temperature") == temperature:
            found[name].append((number(voltage, f"{name} gate voltage"),
                                number(capacitance, f"{name} gate capacitance")))
    curves = {}
    for name, points in found.items():
        voltages = sorted(voltage for voltage, _ in points)
        if voltages != sorted(GATE_VOLTAGES):
            raise BenchError(f"{name} has gate points at {voltages} V at {temperature:g} C, "
                             f"not at {list(GATE_VOLTAGES)} V")
        try:
            curves[name] = model.GateCurve(sorted(points))
        except ValueError as error:
            raise BenchError(f"{name} gate curve: {error}") from None
    return curves


def fitted_devices(points, temperature):
    """Every fitted geometry at one temperature, the N pair with its body effect."""
    devices = {}
    for name, _, _, _, _, currents, sources in FITS:
        fits = {}
        for vsb in sources:
            pair = points.get((temperature, name, vsb))
            if not pair or len(pair) != len(currents):
                raise BenchError(f"no fit points for {name} at {vsb:g} V and {temperature:g} C")
            weak, low, high = sorted(pair)
            try:
                fits[vsb] = model.fit_device(weak[:3], low[:3], high[:3], temperature, vdsat=low[3])
            except ValueError as error:
                raise BenchError(f"{name} at {vsb:g} V, {temperature:g} C: {error}") from None
        device = fits[0.0]
        if len(sources) > 1:
            try:
                device = model.fit_body(device, [(vsb, fits[vsb]) for vsb in sources if vsb])
            except ValueError as error:
                raise BenchError(f"{name} body effect at {temperature:g} C: {error}") from None
        devices[name] = device
    return devices


def input_stage(devices, macro, vdd):
    return model.InputStage(n_pair=devices["npair"], p_pair=devices["ppair"], n_tail=devices["ntail"],
                            p_tail=devices["ptail"], unit_n=UNIT_SCALE * macro["unit_n"],
                            unit_p=UNIT_SCALE * macro["unit_p"], vdd=vdd)


def model_ugf(stage, output, points):
    """Model UGF at each common mode of the transistor sweep."""
    return [(cm, output.unity_gain_frequency(stage.transconductance(cm))) for cm, _ in points]


def ugf_error(model_points, transistor_points):
    """Largest error of the model against the transistors, in percent, and where it lies."""
    if len(model_points) != len(transistor_points):
        raise BenchError("model and transistor sweeps differ in length")
    ratios = []
    for (cm, predicted), (cm_transistor, measured) in zip(model_points, transistor_points):
        if not math.isclose(cm, cm_transistor, abs_tol=1e-6):
            raise BenchError(f"model point at {cm} V against a transistor point at {cm_transistor} V")
        if measured <= 0:
            raise BenchError(f"transistor UGF {measured} at {cm} V is not positive")
        ratios.append((cm, predicted / measured))

    # The deviation of each ratio from one is the model's error there
    try:
        return measure.flatness(ratios, 1.0)
    except measure.MeasureError as error:
        raise BenchError(f"model UGF: {error}") from None


def bench_deck_lines(where, deck):
    """Another bench's own deck, with its includes made absolute for this run folder."""
    lines = [f".include {where.header}", f".include {where.netlist}"]
    for line in (where.root / "benches" / deck).read_text().splitlines()[1:]:
        if line.strip().lower() == ".include benches/pins.inc":
            pins = (where.root / "benches/pins.inc").read_text().splitlines()
            lines += [f".include {where.top}" if text.strip() == ".include cells/nanrail.spice" else text
                      for text in pins]
        elif line.strip().lower() == ".include benches/servo.inc":
            lines += (where.root / "benches/servo.inc").read_text().splitlines()
        elif line.strip().lower() != ".end":
            lines.append(line)
    return lines


def parse_slew(text):
    """Rising and falling slew in V/us and the step in V, each printed once by the slew deck."""
    figures = {}
    for name in SLEW_FIGURES:
        found = re.findall(rf"^{name} = (\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise BenchError(f"the slew deck printed {len(found)} values of {name}, not 1")
        figures[name] = number(found[0], name)
    for name in SLEW_FIGURES[:2]:
        if figures[name] <= 0:
            raise BenchError(f"{name} = {figures[name]:.4g} is not positive")
    return figures


def slew_error(model_slews, transistor_slews):
    """Relative error of the model's slower edge against the transistors' slower edge, in percent."""
    return 100 * abs(min(model_slews) / min(transistor_slews) - 1)


def noise_deck_lines(where):
    """Buffer at mid-supply with its input noise from .noise, on the sparse solver."""
    lines = trim_search.macro_lines(where)
    lines += ["rfeedback inn out 1m", "vtm tm 0 0", "vin mid_ac level dc 0 ac 1"]
    if "rinp inp level 1k" not in lines:
        raise BenchError("the macro lines have no input resistor to drive the noise source through")
    lines = [line.replace("rinp inp level 1k", "rinp inp mid_ac 1k") for line in lines]
    lines += [f"v{pin} {pin} 0 0" for pin in trim_search.ALL_PINS]
    lines += [".options sparse", ".control", "set num_threads=1",
              f"noise v(out) vin lin 1 {NOISE_FREQUENCY:g} {NOISE_FREQUENCY:g}", "setplot noise1",
              "let density = abs(inoise_spectrum)", f'echo "model noise $&density" >> {NOISE_RESULTS}', ".endc"]
    return lines


def simulate(where, name, lines, results=None):
    """Run one deck and return what it wrote to its results file, or its log for a deck that writes none."""
    deck = where.folder / f"{name}.sp"
    if results:
        (where.folder / results).unlink(missing_ok=True)
    trim_search.write_deck(deck, f"Nanrail model bench, {name}", lines)
    progress(f"model: running {deck.name}")
    log = trim_search.run_ngspice(deck, where.folder / f"{name}.log")
    progress(f"model: {deck.name} done")
    if not results:
        return log
    if not (where.folder / results).exists():
        raise BenchError(f"{name} wrote no {results}")
    return (where.folder / results).read_text()


def simulate_all(where, decks):
    """Run the decks side by side, one ngspice each, and return their texts by name."""
    # Every run reads the same start-up file, so it is written once before they start
    trim_search.user_init(os.environ, where.folder)
    with ThreadPoolExecutor(max_workers=len(decks)) as pool:
        runs = {name: pool.submit(simulate, where, name, lines, results) for name, (lines, results) in decks.items()}
        return {name: run.result() for name, run in runs.items()}


def ugf_part_lines(where, part):
    """The ugf bench's deck, taking every UGF_PARTS-th point of its sweep from this part."""
    return bench_deck_lines(where, "ugf.sp") + [f".param part={part} parts={UGF_PARTS}"]


def run():
    where = trim_search.conditions()
    corner = os.environ.get("SIGNOFF_CORNER", "")
    temp = number(os.environ.get("SIGNOFF_TEMP", ""), "SIGNOFF_TEMP")
    vdd = number(os.environ.get("SIGNOFF_VDD", ""), "SIGNOFF_VDD")
    temperatures = [temp] + [t for t in (TRIM_TEMPERATURE, *DRIFT_TEMPERATURES) if t != temp]

    # Block runs at this corner, side by side
    decks = {"model_ops": (deck_lines(where, temperatures), OPS_RESULTS),
             "model_noise": (noise_deck_lines(where), NOISE_RESULTS),
             "model_slew": (bench_deck_lines(where, "slew.sp"), None)}
    decks.update({f"model_ugf_{part}": (ugf_part_lines(where, part), None) for part in range(UGF_PARTS)})
    texts = simulate_all(where, decks)

    ops = texts["model_ops"]
    points, macros, miller_one = parse_points(ops)
    curves = parse_gates(ops, temp)
    missing = [t for t in temperatures if t not in macros]
    if missing:
        raise BenchError(f"no macro operating point at {missing} C")
    try:
        transistor = sorted(point for part in range(UGF_PARTS)
                            for point in measure.read_points(texts[f"model_ugf_{part}"], "ugf_point", 2))
    except measure.MeasureError as error:
        raise BenchError(f"transistor sweep: {error}") from None
    noise = NOISE_LINE.findall(texts["model_noise"])
    if len(noise) != 1:
        raise BenchError(f"the noise deck printed {len(noise)} densities, not 1")
    noise_sim = number(noise[0], "input noise density")
    slew_sim = parse_slew(texts["model_slew"])
    if abs(slew_sim["slew_step_v"] - (vdd - 2 * SLEW_REST)) > SLEW_STEP_TOLERANCE:
        raise BenchError(f"the slew deck stepped {slew_sim['slew_step_v']:.4g} V, not vdd - {2 * SLEW_REST:g} V")

    # Model at the corner's own temperature
    devices = fitted_devices(points, temp)
    macro = macros[temp]
    stage = input_stage(devices, macro, vdd)
    # The drivers' own gate-drain capacitance is a Miller capacitance in parallel with the drawn ones
    miller = MILLER_COUNT * miller_one + macro["overlap"]
    output = model.OutputStage(miller=miller, gm_out=macro["gm_out"], gate=macro["gate"], load=LOAD)
    predicted = model_ugf(stage, output, transistor)
    error, where_cm = ugf_error(predicted, transistor)
    for (cm, ugf), (_, measured) in zip(predicted, transistor):
        print(f"model ugf_point {cm:.4f} {ugf:.6g} {measured:.6g}", flush=True)

    # Offset, noise and wake at mid-supply
    mid = vdd / 2
    n_current, p_current, vcmn = stage.operating_point(mid)
    gm_n = devices["npair"].gm(n_current / 2, vcmn)
    gm_p = devices["ppair"].gm(p_current / 2)
    gm_in = gm_n + gm_p
    fold_current = 4 * UNIT_SCALE * macro["unit_n"]
    mirror_current = 1.5 * 4 * UNIT_SCALE * macro["unit_p"]
    gm_fold = devices["nfold"].gm(fold_current, scale=4)
    gm_mirror = devices["pmirror"].gm(mirror_current, scale=4)
    sigma = model.offset_sigma(gm_n, gm_p, gm_fold, gm_mirror)
    noisy = [(gm_n / 2, devices["npair"].slope(vcmn), n_current / 2 / devices["npair"].ispec)] * 2
    noisy += [(gm_p / 2, devices["ppair"].slope(), p_current / 2 / devices["ppair"].ispec)] * 2
    noisy += [(gm_fold, devices["nfold"].slope(), fold_current / 4 / devices["nfold"].ispec)] * 2
    noisy += [(gm_mirror, devices["pmirror"].slope(), mirror_current / 4 / devices["pmirror"].ispec)] * 2
    noise_model = model.thermal_noise_density(noisy, gm_in, temp)
    ugf_mid = output.unity_gain_frequency(gm_in)
    wake_slew = model.edge_slew(stage, output.miller, 0.0, mid, curves["ppair"], curves["pmonitor"])
    wake = model.wake_time(vdd / 2, wake_slew, ugf_mid, 5e-3)

    # Slew of the slew bench's step, both edges
    low, high = SLEW_REST, vdd - SLEW_REST
    slew_rise = model.edge_slew(stage, output.miller, low, high, curves["ppair"], curves["pmonitor"])
    slew_fall = model.edge_slew(stage, output.miller, high, low, curves["ppair"], curves["pmonitor"])
    transistor_slews = (slew_sim["slew_rise_vus"], slew_sim["slew_fall_vus"])

    values = {
        "ugf_error_pct": error, "ugf_error_cm_v": where_cm,
        "ugf_mid_model_mhz": ugf_mid / 1e6, "gm_mid_model_us": gm_in * 1e6,
        "n_slope": devices["npair"].slope(), "p_slope": devices["ppair"].slope(),
        "n_ispec_ua": devices["npair"].ispec * 1e6, "p_ispec_ua": devices["ppair"].ispec * 1e6,
        "n_gamma": devices["npair"].gamma, "unit_n_ua": macro["unit_n"] * 1e6,
        "miller_pf": output.miller * 1e12, "second_pole_mhz": output.second_pole() / (2 * math.pi) / 1e6,
        "offset_sigma_mv": sigma * 1e3, "noise_model_nv": noise_model * 1e9, "noise_sim_nv": noise_sim * 1e9,
        "wake_model_us": wake * 1e6,
        "slew_rise_model_vus": slew_rise / 1e6, "slew_fall_model_vus": slew_fall / 1e6,
        "slew_model_vus": min(slew_rise, slew_fall) / 1e6, "slew_rise_vus": transistor_slews[0],
        "slew_fall_vus": transistor_slews[1], "slew_vus": min(transistor_slews),
        "slew_error_pct": slew_error((slew_rise / 1e6, slew_fall / 1e6), transistor_slews),
    }

    # Trim step against temperature, and the drift of a part trimmed at 27 C at the drift corner
    step_here = model.trim_step(macro["dac"], gm_in)
    values["trim_step_uv"] = step_here * 1e6
    steps = {}
    for temperature in (TRIM_TEMPERATURE, *DRIFT_TEMPERATURES):
        fitted = fitted_devices(points, temperature)
        stage_there = input_stage(fitted, macros[temperature], vdd)
        steps[temperature] = model.trim_step(macros[temperature]["dac"], stage_there.transconductance(mid))
        values[f"trim_step_{temperature:g}c_uv"] = steps[temperature] * 1e6
    others = [steps[temperature] for temperature in DRIFT_TEMPERATURES]
    values["step_tc_pct"] = model.step_change(steps[TRIM_TEMPERATURE], others) * 100
    if corner == DRIFT_CORNER:
        values["trim_drift_mv"] = model.trim_drift(FULL_CORRECTION, steps[TRIM_TEMPERATURE], others) * 1e3

    # Rail gates at mid-supply and at their trim points
    gates = model.rail_gates(stage, vdd)
    values["gate_closed_model_pct"] = 100 * max(gates["high"][mid], gates["low"][mid])
    values["gate_open_model_pct"] = 100 * min(gates["high"][vdd - model.RAIL_DISTANCE], gates["low"][model.RAIL_DISTANCE])
    trim_search.report(values)


if __name__ == "__main__":
    trim_search.main(run)
