import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

from weyhybrid import decisions, thresholds

ROOT = Path(__file__).resolve().parents[2]
BOLTZMANN = 1.380649e-23

# timing inside each 50 ns cycle (ns), as in the residue testbenches
PERIOD = 50.0
EDGE = 0.1
PHI1 = (0.75, 24.55)
PHI1D = (0.95, 24.85)
PHI2 = (25.75, 49.55)
PHI2D = (25.95, 49.85)
DECISION = (28.75, 50.15)
SWITCH = 30.0
PHASE_END = 49.4

# integrator steps, as the integrator testbench applies them
CS_OVER_CI = 1.0
INT1_STEP = 0.8 / 3
INT2_STEP = 0.4
STEP_READS = [f"{signal}_{label}_{edge}" for signal in ("x1", "x2") for label in ("base", "step") for edge in ("start", "end")]

# residue amplifier: the gain testbench's cycles, then a residue that the dac step alone forms, after one of the
# opposite sign
GAIN_INPUTS = (-0.1, 0.1)
GAIN_CYCLES = 7
STEP_INPUTS = ({"u": 0.67, "x1": 0.0, "x2": 0.0}, {"u": -0.67, "x1": 0.0, "x2": 0.0})
SETTLE_AFTER = 22.0
HOLD = 200.0

# calibration cycles after the held phi2, at w = 0 and d1 = 0 with cal_en high, and the controls high in each
# They follow the held phi2 with the gaps that follow a normal one, so the first starts 0.45 ns after it ends.
# The step is taken with dither0 high and dither1 low, as in a calibration, which leaves it centered near zero.
DELTA1 = 0.8 / 3
CONTROLS = ("cal_up", "dither0", "dither1")
CAL_CYCLES = {"r_up": {"cal_up", "dither0"}, "r_down": {"dither0"}, "r_dither0_low": set(), "r_dither1_high": {"dither0", "dither1"}}
CAL_START = GAIN_CYCLES + 1 + (PHI2[0] + HOLD + PERIOD - PHI2[1]) / PERIOD
CONTROL_AT = 5.0
RESIDUE_READS = ["r1", "r2", "r_early", "r_final", *CAL_CYCLES]

# in-band noise of int1
FS = 20e6
BAND = 625e3
RECORD = 2**14
CS1 = 1.5e-12
OTA_PATH = "xint.xota."

# comparator mismatch run
# A 1 mV ramp step adds 1/12 mV^2 to the variance of the trip points, under 1% of a 2.5 mV sigma.
COMPARATORS = 16
STROBE = (26.4, 23.7)
DECISION_DELAY = 15.0
SEED = 1

FAILURE = re.compile(
    r"^\s*error\b|\berror:|failed|aborted|timestep too small|singular matrix|no such vector|not available|"
    r"checkvalid|could not|cannot",
    re.I,
)
VALUE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")
# ngspice tries dynamic gmin, true gmin, spice3 gmin and source stepping in turn when an operating point does not converge
STEPPING = re.compile(r"(?:(starting) )?(dynamic gmin|true gmin|spice3 gmin|source) stepping(?: (failed|completed))?", re.I)


def read_values(text, names=None):
    """Scalars of 'name = number' lines; each name must appear once, and each one asked for must be there."""
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = VALUE.match(line)
        if not match:
            raise ValueError(f"line {number} is not 'name = number': {line.strip()}")
        name, field = match.groups()
        try:
            value = float(field)
        except ValueError:
            raise ValueError(f"line {number} holds no number: {line.strip()}") from None
        if not math.isfinite(value):
            raise ValueError(f"{name} is {field}")
        if name in values:
            raise ValueError(f"{name} appears twice")
        values[name] = value
    missing = [name for name in names or () if name not in values]
    if missing:
        raise ValueError(f"no value for {', '.join(missing)}")
    return values


def check_log(text, returncode):
    """Failure lines of an ngspice log; an operating point found by a later stepping method, after an earlier one failed, passes."""
    errors, unresolved = [], None
    for line in text.splitlines():
        stepping = STEPPING.search(line)
        if stepping and stepping.group(1) and stepping.group(2).lower() == "dynamic gmin":
            if unresolved:
                errors.append(unresolved)
            unresolved = None
        elif stepping and stepping.group(3):
            unresolved = line.strip() if stepping.group(3).lower() == "failed" else None
        elif FAILURE.search(line):
            errors.append(line.strip())
    if unresolved:
        errors.append(unresolved)
    if returncode != 0 or errors:
        raise RuntimeError(f"ngspice failed (exit {returncode}): {' | '.join(errors[:3]) or 'no message'}")


def two_point_gain(input1, output1, input2, output2):
    if input2 == input1:
        raise ValueError("the two inputs are equal")
    return (output2 - output1) / (input2 - input1)


def step_gain(baseline_change, step_change, step, ratio=CS_OVER_CI):
    """Output change over a phase with the step, less that over a phase without, over ratio times the step."""
    return two_point_gain(0.0, baseline_change, step, step_change) / ratio


def calibration_steps(reads, gain, delta1=DELTA1):
    """Calibration step over the gain times delta1, and each dither step as half its residue change, lowering when high."""
    missing = [name for name in CAL_CYCLES if reads.get(name) is None]
    if missing:
        raise ValueError(f"no residue for {', '.join(missing)}")
    if not all(math.isfinite(reads[name]) for name in CAL_CYCLES):
        raise ValueError("a calibration residue is not finite")
    if not math.isfinite(gain) or gain == 0:
        raise ValueError(f"residue gain {gain}")
    return {
        "calibration_step_ratio": (reads["r_down"] - reads["r_up"]) / (2 * gain * delta1 / 2),
        "dither0_v": (reads["r_dither0_low"] - reads["r_down"]) / 2,
        "dither1_v": (reads["r_down"] - reads["r_dither1_high"]) / 2,
    }


def settle_error(early, final):
    """|early - final| as a fraction of |final|."""
    if final == 0:
        raise ValueError("the final value is zero")
    return abs(early - final) / abs(final)


def output_limits(values, names):
    """High and low limit of each name from 'NAME_high_v' and 'NAME_low_v', which must lie on either side of zero."""
    limits = {}
    for name in names:
        high, low = values.get(f"{name}_high_v"), values.get(f"{name}_low_v")
        if high is None or low is None:
            raise ValueError(f"no limits for {name}")
        if not (math.isfinite(high) and math.isfinite(low)) or not high > 0 > low:
            raise ValueError(f"{name} limits {high} and {low} do not lie on either side of zero")
        limits[f"{name}_high_v"], limits[f"{name}_low_v"] = high, low
    return limits


def worst_gain_db(*gains):
    if not gains:
        raise ValueError("no gain")
    return min(gains)


def offset_sigma(trips):
    trips = np.asarray(trips, dtype=float)
    if trips.size < 2 or not np.all(np.isfinite(trips)):
        raise ValueError(f"a sigma needs two or more finite trip points, not {trips.size}")
    return float(np.std(trips, ddof=1))


def device_noise(values, path):
    """Integrated output noise power (V^2) of each device under path, as (white, flicker).

    ngspice names a transistor's total onoise_total.m.PATH... and its flicker part the same with .1overf
    after it; a resistor's are onoise_total_r.PATH... and _1overf. The other parts are inside the total.
    """
    names = [name for name in values if name.startswith("onoise_total") and path in name]
    totals = [name for name in names if not any(other != name and name.startswith(other) for other in names)]
    if not totals:
        raise ValueError(f"no device noise under {path}")
    result = {}
    for total in totals:
        flicker = [name for name in names if name != total and name.startswith(total) and name.endswith("1overf")]
        if len(flicker) > 1:
            raise ValueError(f"{total} has {len(flicker)} flicker parts")
        flicker_v2 = values[flicker[0]] ** 2 if flicker else 0.0
        white_v2 = values[total] ** 2 - flicker_v2
        if white_v2 < -1e-6 * values[total] ** 2:
            raise ValueError(f"{total} has more flicker noise than noise")
        result[total] = (max(white_v2, 0.0), flicker_v2)
    return result


def inband_noise(wide, band, kelvin, path=OTA_PATH, band_hz=BAND, fs=FS, cs=CS1):
    """In-band noise (V^2) from two noise sweeps of the Cs1 top plates, which refer to the input one to one.

    The white floor of the wide sweep extends far past fs and the sample folds it into 0 to fs/2, so
    its in-band share is 2 band/fs. Flicker noise does not fold, so the band sweep gives it directly.
    The switches of both phases give 4kT/(Cs OSR).
    """
    if kelvin <= 0:
        raise ValueError(f"temperature {kelvin} K")
    white = sum(part[0] for part in device_noise(wide, path).values())
    flicker = sum(part[1] for part in device_noise(band, path).values())
    folded = white * 2 * band_hz / fs
    ktc = 4 * BOLTZMANN * kelvin / (cs * fs / (2 * band_hz))
    return {"ota_white_v2": folded, "ota_flicker_v2": flicker, "ktc_v2": ktc, "total_v2": folded + flicker + ktc}


def strobe_instants(strobes):
    return (STROBE[0] + EDGE / 2 + PERIOD * np.arange(strobes)) * 1e-9


def comparator_trips(columns, count, inputs, supply):
    """Trip point of each comparator from its decision at every strobe; inputs are the ramp at the strobes."""
    instants = strobe_instants(len(inputs)) + DECISION_DELAY * 1e-9
    trips = []
    for index in range(count):
        level_p = decisions.sample(columns["time"], columns[f"v(outp{index})"], instants)
        level_n = decisions.sample(columns["time"], columns[f"v(outn{index})"], instants)
        outcomes = [thresholds.decide(p, n, supply) for p, n in zip(level_p, level_n)]
        trips.append(thresholds.trip_point(inputs, outcomes)[0])
    return np.array(trips)


def header_param(text, name):
    found = re.findall(rf"^\s*\.param\s+{name}\s*=\s*(\S+)\s*$", text, re.I | re.M)
    if len(found) != 1:
        raise ValueError(f"the header holds {len(found)} values of {name}")
    return float(found[0])


def header_temperature(text):
    found = re.findall(r"^\s*\.temp\s+(\S+)\s*$", text, re.I | re.M)
    if len(found) != 1:
        raise ValueError(f"the header holds {len(found)} .temp lines")
    return float(found[0])


def corner_header(text, mismatch, seed=None):
    """The corner's header with mismatch on or off and, when given, its own ngspice seed."""
    lines = text.splitlines()
    switch = [index for index, line in enumerate(lines) if re.match(r"\s*\.param\s+mc_mm_switch\s*=", line, re.I)]
    if len(switch) != 1:
        raise ValueError(f"the header holds {len(switch)} MC_MM_SWITCH lines")
    lines[switch[0]] = f".param MC_MM_SWITCH={int(bool(mismatch))}"
    if seed is not None:
        lines = [re.sub(r"\s*\bseed\s*=\s*\S+", "", line, flags=re.I) if re.match(r"\s*\.options?\b", line, re.I) else line
                 for line in lines]
        lines = [line for line in lines if not re.fullmatch(r"\s*\.options?\s*", line, re.I)]
        lines.append(f".option seed={int(seed)}")
    return "\n".join(lines) + "\n"


def bench_circuit(name):
    """A plain testbench's elements: its lines after the title and before .control."""
    lines = (ROOT / "benches" / f"{name}.sp").read_text().splitlines()[1:]
    controls = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    if not controls:
        raise ValueError(f"the {name} testbench has no .control section")
    return "\n".join(lines[: controls[0]]).replace("$ROOT", str(ROOT)) + "\n"


def bench_deck(name, header, netlist):
    """A plain testbench whole, with the corner's header and the netlist included after its title line."""
    lines = (ROOT / "benches" / f"{name}.sp").read_text().splitlines()
    if not any(line.strip().lower() == ".control" for line in lines):
        raise ValueError(f"the {name} testbench has no .control section")
    return lines[0] + "\n" + includes(header, netlist) + "\n".join(lines[1:]).replace("$ROOT", str(ROOT)) + "\n"


def includes(header, netlist, levels=()):
    lines = [f'.include "{header}"', f'.include "{netlist}"']
    lines += [f'.include "{ROOT / "spice" / level}.spice"' for level in levels]
    return "\n".join(lines) + "\n"


def pwl(name, positive, points):
    body = " ".join(f"{round(time, 4):g}n {level}" for time, level in points)
    return f"{name} {positive} 0 pwl({body})"


def pulses(windows, high="{vdd}", low="0"):
    """High in each (start, stop) window (ns), with 0.1 ns edges."""
    points = [(0.0, low)]
    for start, stop in windows:
        points += [(start, low), (start + EDGE, high), (stop, high), (stop + EDGE, low)]
    return points


def runs(flags, starts, end):
    """(start, stop) windows over each run of set flags, a run lasting from its first start to the next start, or to end."""
    windows = []
    for index, flag in enumerate(flags):
        if not flag:
            continue
        stop = starts[index + 1] if index + 1 < len(starts) else end
        if windows and windows[-1][1] == starts[index]:
            windows[-1] = (windows[-1][0], stop)
        else:
            windows.append((starts[index], stop))
    return windows


def cycle_windows(window, cycles):
    return [(PERIOD * cycle + window[0], PERIOD * cycle + window[1]) for cycle in cycles]


def clock(cycles, hold=None, held=None):
    """Both phases, their delayed copies and the complements, through 100 ohm; hold stretches the phi2 of cycle held, the last by default."""
    cycles = list(cycles)
    index = len(cycles) - 1 if held is None else cycles.index(held)
    lines = []
    for name, window, extra in (("phi1", PHI1, None), ("phi1d", PHI1D, None), ("phi2", PHI2, 0.0), ("phi2d", PHI2D, EDGE)):
        spans = cycle_windows(window, cycles)
        if hold and extra is not None:
            spans[index] = (spans[index][0], spans[index][0] + hold + extra)
        for suffix, high, low in (("", "{vdd}", "0"), ("b", "0", "{vdd}")):
            lines.append(pwl(f"v{name}{suffix}", f"{name}{suffix}_source", pulses(spans, high, low)))
            lines.append(f"r{name}{suffix} {name}{suffix}_source {name}{suffix} 100")
    return "\n".join(lines) + "\n"


def differential(name, common, values, switch_at, resistance):
    """Nodes NAMEp and NAMEn around common, taking values[k] at switch_at[k - 1] (ns) over 1 ns."""
    lines = []
    for side, sign in (("p", 1), ("n", -1)):
        levels = [f"{common + sign * value / 2:.6g}" for value in values]
        points = [(0.0, levels[0])]
        for time, before, after in zip(switch_at, levels, levels[1:]):
            points += [(time, before), (time + 1, after)]
        lines.append(pwl(f"v{name}{side}", f"{name}{side}_source", points))
        lines.append(f"r{name}{side} {name}{side}_source {name}{side} {resistance}")
    return "\n".join(lines) + "\n"


def residue_timing():
    """Read instants (ns): w1 and w2 as the gain cycles end, 22 ns into the held phi2 and at its end, then as each calibration cycle ends."""
    held = PERIOD * (GAIN_CYCLES + 1) + PHI2[0]
    times = {
        "r1": PERIOD * (GAIN_CYCLES - 2) + PHASE_END,
        "r2": PERIOD * (GAIN_CYCLES - 1) + PHASE_END,
        "r_early": held + EDGE / 2 + SETTLE_AFTER,
        "r_final": held + HOLD - 0.75,
    }
    for index, name in enumerate(CAL_CYCLES):
        times[name] = PERIOD * (CAL_START + index) + PHASE_END
    times["stop"] = PERIOD * (CAL_START + len(CAL_CYCLES) - 1) + PHI2[1] + 0.25
    return times


def calibration_controls(calibration, end):
    """cal_en high from the first calibration cycle, and each control high in its own cycles, changing CONTROL_AT into phi1."""
    # The sources drive the nodes directly, as the dc sources of the gain testbench do, so the cycles before
    # the calibration see exactly the circuit that they saw without it.
    starts = [PERIOD * cycle + CONTROL_AT for cycle in calibration]
    lines = [pwl("vcal_en", "cal_en", pulses([(starts[0], end)]))]
    for control in CONTROLS:
        flags = [control in high for high in CAL_CYCLES.values()]
        lines.append(pwl(f"v{control}", control, pulses(runs(flags, starts, end))))
    return "\n".join(lines) + "\n"


def residue_sources():
    """Read instants, calibration controls, inputs, phases and decisions that the residue testbench includes."""
    previous, measured = GAIN_CYCLES, GAIN_CYCLES + 1
    gain_cycles = list(range(GAIN_CYCLES))
    calibration = [CAL_START + index for index in range(len(CAL_CYCLES))]
    each = dict(zip(range(measured + 1), cycle_windows(DECISION, range(measured + 1))))
    held = (each[measured][0], PERIOD * measured + PHI2[0] + HOLD + 0.6)
    groups = {
        "dpa": [each[cycle] for cycle in gain_cycles + [previous]] + cycle_windows(DECISION, calibration),
        "dpb": [each[previous]],
        "dna": [held],
        "dnb": [each[cycle] for cycle in gain_cycles] + [held] + cycle_windows(DECISION, calibration),
    }
    decision_lines = [pwl(f"v{group}", f"{group}_source", pulses(spans)) for group, spans in groups.items()]
    for index in range(6):
        group = "a" if index < 3 else "b"
        decision_lines += [f"rdp{index} dp{group}_source dp{index} 100", f"rdn{index} dn{group}_source dn{index} 100"]

    switch_at = [PERIOD * cycle + SWITCH for cycle in (GAIN_CYCLES - 2, GAIN_CYCLES - 1, previous)]
    switch_at.append(PERIOD * calibration[0] + CONTROL_AT)
    before, after = STEP_INPUTS
    inputs = (differential("u", 0.9, [*GAIN_INPUTS, before["u"], after["u"], 0.0], switch_at, 100)
              + differential("x1", 0.6, [0.0, 0.0, before["x1"], after["x1"], 0.0], switch_at, 100)
              + differential("x2", 0.6, [0.0, 0.0, before["x2"], after["x2"], 0.0], switch_at, 100))
    times = residue_timing()
    instants = [f".csparam {name}_at={times[name] * 1e-9:.6g}" for name in RESIDUE_READS]
    instants.append(f".csparam residue_stop={times['stop'] * 1e-9:.6g}")
    return ("* read instants\n"
            + "\n".join(instants) + "\n"
            + "\n* calibration controls, low until the calibration cycles\n"
            + calibration_controls(calibration, times["stop"] + PERIOD)
            + "\n* inputs move 4.25 ns into a phi2, while the u plates hold the references and the x plates are shorted\n"
            + "* w = 0 for the calibration cycles is set early in the first one's phi1, after the held phi2 has been read\n"
            + inputs
            + "\n* phases, phi2 held in the measured cycle for the final value\n"
            + clock([*range(measured + 1), *calibration], hold=HOLD, held=measured)
            + "\n* decisions: d1 = 0 in the gain cycles, then +3, then -3 held with phi2, then 0 in the calibration cycles\n"
            + "\n".join(decision_lines) + "\n")


def comparator_ramp(span, step):
    """Differential input at each strobe, from -span to +span in steps of step."""
    strobes = int(round(2 * span / step)) + 1
    return -span + step * np.arange(strobes)


def corner_files(folder, header, netlist):
    """A blocks folder under the given folder or the run's, the header text and the netlist path."""
    def setting(name):
        value = os.environ.get(f"SIGNOFF_{name}")
        if not value:
            raise RuntimeError(f"SIGNOFF_{name} is not set; run this from a signoff command bench")
        return Path(value)

    folder = (Path(folder) if folder else setting("DIR")) / "blocks"
    header = Path(header) if header else setting("HEADER")
    netlist = Path(netlist) if netlist else setting("NETLIST")
    folder.mkdir(parents=True, exist_ok=True)
    return folder, header.read_text(), netlist.resolve()


def simulate(folder, name, circuits, control, results):
    """Write the circuits and a driver that sources each in turn, run ngspice once, and read the result files."""
    for file, text in circuits.items():
        (folder / file).write_text(text)
    for file in results:
        (folder / file).unlink(missing_ok=True)
    (folder / f"{name}.sp").write_text(f"{name}\n.control\nset num_threads=1\nset numdgt=12\n{control}\n.endc\n.end\n")
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    check_log(log, done.returncode)
    missing = [file for file in results if not (folder / file).is_file()]
    if missing:
        raise RuntimeError(f"ngspice wrote no {', '.join(missing)}; see {folder / name}.log")
    return {file: (folder / file).read_text() for file in results}


def ota_control(number):
    return f"""source ota_int{number}_ac.cir
ac lin 1 1k 1k
let ota{number}_phi2_db = db((outpa-outna)/(inpa-inna))
let ota{number}_phi1_db = db((outpb-outnb)/(inpb-innb))
print ota{number}_phi2_db ota{number}_phi1_db {'>' if number == 1 else '>>'} ota.txt"""


def deterministic(folder=None, header=None, netlist=None):
    """OTA gains, integrator steps, residue gain, settling, calibration and dither steps and the output limits at the corner of the header, without mismatch."""
    folder, header_text, netlist = corner_files(folder, header, netlist)
    nominal = folder / "header_nominal.spice"
    nominal.write_text(corner_header(header_text, mismatch=False))

    circuits = {f"ota_int{number}_ac.cir": f"ota_int{number} ac loop\n{includes(nominal, netlist)}{bench_circuit(f'ota_int{number}_ac')}.end\n"
                for number in (1, 2)}
    circuits["integrators.cir"] = bench_deck("block_integrators", nominal, netlist)
    circuits["residue.cir"] = bench_deck("block_residue", nominal, netlist)
    circuits["residue_sources.cir"] = residue_sources()
    circuits["ota_swing.cir"] = bench_deck("block_ota_swing", nominal, netlist)
    circuits["residue_range.cir"] = bench_deck("block_residue_range", nominal, netlist)

    # each testbench runs its own .control section when sourced and writes its own results file
    control = "\n\n".join([ota_control(1), ota_control(2), "source integrators.cir", "source residue.cir",
                            "source ota_swing.cir", "source residue_range.cir"])
    results = simulate(folder, "deterministic", circuits, control,
                       ["ota.txt", "integrators.txt", "residue.txt", "swing.txt", "residue_range.txt"])

    ota = read_values(results["ota.txt"], ["ota1_phi2_db", "ota1_phi1_db", "ota2_phi2_db", "ota2_phi1_db"])
    steps = read_values(results["integrators.txt"], STEP_READS)
    residue = read_values(results["residue.txt"], RESIDUE_READS)
    swing = read_values(results["swing.txt"], ["x1_high_v", "x1_low_v", "x2_high_v", "x2_low_v"])
    residue_range = read_values(results["residue_range.txt"], ["residue_high_v", "residue_low_v"])

    def change(signal, label):
        return steps[f"{signal}_{label}_end"] - steps[f"{signal}_{label}_start"]

    residue_gain = two_point_gain(GAIN_INPUTS[0], residue["r1"], GAIN_INPUTS[1], residue["r2"])
    return {
        "ota1_gain_db": worst_gain_db(ota["ota1_phi2_db"], ota["ota1_phi1_db"]),
        "ota2_gain_db": worst_gain_db(ota["ota2_phi2_db"], ota["ota2_phi1_db"]),
        "int1_step_gain": step_gain(change("x1", "base"), change("x1", "step"), INT1_STEP),
        "int2_step_gain": step_gain(change("x2", "base"), change("x2", "step"), INT2_STEP),
        "residue_gain": residue_gain,
        "residue_settle_error": settle_error(residue["r_early"], residue["r_final"]),
        **calibration_steps(residue, residue_gain),
        **output_limits({**swing, **residue_range}, ("x1", "x2", "residue")),
    }


def noise_and_mismatch(folder=None, header=None, netlist=None, seed=SEED):
    """INT1's in-band noise estimate without mismatch, and the comparator offset sigma of one mismatch run."""
    folder, header_text, netlist = corner_files(folder, header, netlist)
    if re.search(r"\bklu\b", header_text, re.I):
        raise ValueError("the header selects KLU, which breaks .noise")
    nominal = folder / "header_nominal.spice"
    nominal.write_text(corner_header(header_text, mismatch=False))

    # mismatch switched on in a copy of the header, with a fixed ngspice seed so that every run at every corner takes the same draws
    mismatch = folder / "header_mismatch.spice"
    mismatch.write_text(corner_header(header_text, mismatch=True, seed=seed))
    comparators = bench_deck("block_comparators", mismatch, netlist)
    inputs = comparator_ramp(header_param(comparators, "span"), header_param(comparators, "ramp_step"))

    circuits = {
        "int1_noise.cir": f"int1 noise in the integrating phase\n{includes(nominal, netlist)}{bench_circuit('int1_noise')}.end\n",
        "comparators.cir": comparators,
    }
    lowest_bin = FS / RECORD

    # transient devices are silent, so the noise is an estimate from .noise of the Cs1 top plates in phi2
    # The comparators follow the noise runs in the same ngspice session, because the mismatch draws depend on what the session ran before them.
    control = f"""source int1_noise.cir
noise v(xint.sp,xint.sn) vup dec 20 1k 10g 1
setplot noise2
print all > noise_wide.txt
noise v(xint.sp,xint.sn) vup dec 40 {lowest_bin:.8g} {BAND:g} 1
setplot noise4
print all > noise_band.txt

source comparators.cir"""
    results = simulate(folder, "noise_mismatch", circuits, control, ["noise_wide.txt", "noise_band.txt", "comparators.txt"])

    noise = inband_noise(read_values(results["noise_wide.txt"]), read_values(results["noise_band.txt"]), header_temperature(header_text) + 273.15)
    names = [f"v(out{side}{index})" for index in range(COMPARATORS) for side in "pn"]
    columns = decisions.read_columns(folder / "comparators.txt", names)
    trips = comparator_trips(columns, COMPARATORS, inputs, header_param(header_text, "vdd"))
    return {"noise_inband_v2": noise["total_v2"], "comparator_sigma_v": offset_sigma(trips)}


# the thresholds in operation lie within 1.5 mV of their places at every corner (flash_operation), so the
# model's block run bisects 4 mV either side in four steps, a quarter of a millivolt, in half the time
FLASH_BRACKET = 0.004
FLASH_STEPS = 4


def flash_deck(header, netlist, bracket=FLASH_BRACKET, steps=FLASH_STEPS):
    """The flash_operation testbench whole, on this corner's header and netlist, with its own bisection."""
    lines = (ROOT / "benches" / "flash_operation.sp").read_text().splitlines()
    body = [line for line in lines[1:] if not re.match(r"\s*\.include\s+\S*spice/flash\.spice\s*$", line, re.I)]
    if len(body) != len(lines) - 2:
        raise ValueError("the flash_operation testbench must include spice/flash.spice once")
    settings = [index for index, line in enumerate(body) if re.match(r"\s*\.param\s+bracket\s*=", line, re.I)]
    if len(settings) != 1:
        raise ValueError("the flash_operation testbench must set its bracket and steps on one .param line")
    body[settings[0]] = f".param bracket={bracket:g} steps={int(steps)}"
    return lines[0] + "\n" + includes(header, netlist, ("flash",)) + "\n".join(body) + "\n"


def flash_thresholds(folder=None, header=None, netlist=None):
    """Each flash threshold in operation against its place (V at the residue), without mismatch, as flash_shiftK_v."""
    folder, header_text, netlist = corner_files(folder, header, netlist)
    nominal = folder / "header_nominal.spice"
    nominal.write_text(corner_header(header_text, mismatch=False))
    (folder / "flash_operation.sp").write_text(flash_deck(nominal, netlist))
    done = subprocess.run(["ngspice", "-b", "flash_operation.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "flash_operation.log").write_text(log)
    check_log(log, done.returncode)
    found = thresholds.read_slice_decisions(folder / "flash_operation.log")
    return {f"flash_shift{index}_v": thresholds.trip_point(*found[index])[0] for index in sorted(found)}
