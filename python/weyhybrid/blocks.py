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
PHASE_START = 25.6
PHASE_END = 49.4

# integrators: two cycles to settle, one with no step, then the step
CS_OVER_CI = 1.0
INT1_STEP = 0.8 / 3
INT2_STEP = 0.4
BASELINE_CYCLE = 2
STEP_CYCLE = 3

# residue amplifier: the gain testbench's cycles, then the settling testbench's worst dac step
GAIN_INPUTS = (-0.1, 0.1)
GAIN_CYCLES = 7
STEP_INPUTS = ({"u": 0.8, "x1": 0.1, "x2": 0.0667}, {"u": -0.8, "x1": -0.1, "x2": -0.0667})
SETTLE_AFTER = 22.0
HOLD = 200.0

# output limits: the otas' dc sweep of drive at the summing nodes, then the residue at d1 = 0 with w at
# twice a flash range in each sign, read in the third cycle of each sign
# A step from rest to the positive limit takes the residue amplifier's output common mode to 1.75 V at
# ff_hot, and the differential output reaches its limit only in the third cycle.
SWING_DRIVE = 0.3
SWING_STEP = 0.01
RANGE_INPUT = 0.8
RANGE_CYCLES = 3

# calibration cycles after the held phi2, at w = 0 and d1 = 0 with cal_en high, and the controls high in each
# They follow the held phi2 with the gaps that follow a normal one, so the first starts 0.45 ns after it ends.
# The step is taken with dither0 high and dither1 low, as in a calibration, which leaves it centered near zero.
DELTA1 = 0.8 / 3
CONTROLS = ("cal_up", "dither0", "dither1")
CAL_CYCLES = {"r_up": {"cal_up", "dither0"}, "r_down": {"dither0"}, "r_dither0_low": set(), "r_dither1_high": {"dither0", "dither1"}}
CAL_START = GAIN_CYCLES + 1 + (PHI2[0] + HOLD + PERIOD - PHI2[1]) / PERIOD
CONTROL_AT = 5.0

# in-band noise of int1
FS = 20e6
BAND = 625e3
RECORD = 2**14
CS1 = 1.5e-12
OTA_PATH = "xint.xota."

# comparator mismatch run
# A 1 mV ramp step adds 1/12 mV^2 to the variance of the trip points, under 1% of a 2.5 mV sigma.
COMPARATORS = 16
SPAN = 12e-3
RAMP_STEP = 1e-3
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


INTEGRATORS = """
* supplies, references and bias
vdda vdda 0 {vdd}
vrefp vrefp_source 0 1.3
rrefp vrefp_source vrefp 10
vrefn vrefn_source 0 0.5
rrefn vrefn_source vrefn 10
vcm vcm 0 0.9
iibias vdda ibias 10u
xbias ibias vcm ib_int1 ib_int2 ib_res vcmi vcmo_int vcmo_res 0 vdda 0 bias_gen
vsink ib_res vdda 0

* int1 at d1 = 0, three units to each reference
rdp0 decision dp0 100
rdp1 decision dp1 100
rdp2 decision dp2 100
rdp3 dp3 0 100
rdp4 dp4 0 100
rdp5 dp5 0 100
rdn0 dn0 0 100
rdn1 dn1 0 100
rdn2 dn2 0 100
rdn3 decision dn3 100
rdn4 decision dn4 100
rdn5 decision dn5 100
xint1 up un dp0 dp1 dp2 dp3 dp4 dp5 dn0 dn1 dn2 dn3 dn4 dn5 phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db
+ vrefp vrefn vcmi vcmo_int ib_int1 0 0 0 0 0 phi1db 0 vdda vcm x1p x1n vdda 0 integrator1

* next stages on x1, sampling in phi1
cw1 x1p 0 60f
cw2 x1n 0 60f
xsint2p x1p phi1d int2p 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcint2p int2p vcmi sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xsint2n x1n phi1d int2n 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcint2n int2n vcmi sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xsadd1p x1p phi1d add1p 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=6
xcadd1p add1p vcm sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 m=6
xsadd1n x1n phi1d add1n 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=6
xcadd1n add1n vcm sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 m=6
xsres1p x1p phi1d res1p 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcres1p res1p vcmi sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xsres1n x1n phi1d res1n 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcres1n res1n vcmi sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85

* int2 from a driven x1
xint2 x1dp x1dn phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db vcmi vcmo_int ib_int2 0 0 vrefn x2p x2n vdda 0 integrator2

* next stages on x2, sampling in phi1
cw3 x2p 0 40f
cw4 x2n 0 40f
xsadd2p x2p phi1d add2p 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=6
xcadd2p add2p vcm sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=6
xsadd2n x2n phi1d add2n 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=6
xcadd2n add2n vcm sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=6
xsres2p x2p phi1d res2p 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsres2n x2n phi1d res2n 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xshort2 res2p phi2d res2n 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcres2p res2p vcmi sky130_fd_pr__cap_mim_m3_1 w=14.0 l=14.0
xcres2n res2n vcmi sky130_fd_pr__cap_mim_m3_1 w=14.0 l=14.0

* summing and cmfb nodes start at their switched-capacitor balance
* Neither has a dc path, so switches hold them there for the operating point and open before phi1 first rises.
vrelease release 0 pwl(0 1 0.4n 1 0.5n 0)
.model release_switch sw vt=0.5 vh=0.1 ron=10 roff=1e14
s1p xint1.gp vcmi release 0 release_switch
s1n xint1.gn vcmi release 0 release_switch
bcm1 cm1 0 v=(v(x1p)+v(x1n))/2-v(vcmo_int)+v(xint1.xota.vbnref)
s1cm xint1.xota.cmfb cm1 release 0 release_switch
s2p xint2.gp vcmi release 0 release_switch
s2n xint2.gn vcmi release 0 release_switch
bcm2 cm2 0 v=(v(x2p)+v(x2n))/2-v(vcmo_int)+v(xint2.xota.vbnref)
s2cm xint2.xota.cmfb cm2 release 0 release_switch
"""


def integrator_deck(header, netlist):
    cycles = range(STEP_CYCLE + 1)
    switch_at = [PERIOD * BASELINE_CYCLE + SWITCH]
    return ("integrators stepped in their integrating phase\n"
            + includes(header, netlist, ("integrator1", "integrator2"))
            + INTEGRATORS
            + "\n* phases, and decisions 3 ns into phi2 until phi2d has fallen\n" + clock(cycles)
            + pwl("vdecision", "decision_source", pulses(cycle_windows(DECISION, cycles))) + "\n"
            + "rdecision decision_source decision 100\n"
            + "\n* steps taken in the phi2 before the step cycle, while the sampling switches are open\n"
            + differential("u", 0.9, [0.0, INT1_STEP], switch_at, 50)
            + differential("x1d", 0.6, [0.0, INT2_STEP], switch_at, 100)
            + ".end\n")


RESIDUE = """
xdrive dp0 dp1 dp2 dp3 dp4 dp5 dn0 dn1 dn2 dn3 dn4 dn5 cal_en cal_up dither0 dither1 phi2d
+ dpb0 dpb1 dpb2 dpb3 dpb4 dpb5 dnb0 dnb1 dnb2 dnb3 dnb4 dnb5 cal_hi cal_hi_b cal_lo cal_lo_b d0_hi_b d0_lo d1_hi_b d1_lo vdda 0 residue_drive
xdut up un x1p x1n x2p x2n dp0 dp1 dp2 dp3 dp4 dp5 dn0 dn1 dn2 dn3 dn4 dn5
+ dpb0 dpb1 dpb2 dpb3 dpb4 dpb5 dnb0 dnb1 dnb2 dnb3 dnb4 dnb5
+ cal_hi cal_hi_b cal_lo cal_lo_b d0_hi_b d0_lo d1_hi_b d1_lo phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db
+ phi1d phi1db 0 vdda vrefp vrefn vcm vcmi vcmo_res ib resp resn vdda 0 residue_amp

* supplies and references
vdda vdda 0 {vdd}
vrefp vrefp_source 0 1.3
rrefp vrefp_source vrefp 10
vrefn vrefn_source 0 0.5
rrefn vrefn_source vrefn 10
vcm vcm 0 0.9
vcmi vcmi 0 0.3
vcmo vcmo_res 0 0.7
iib ib 0 10u
"""


def flash_load():
    lines = ["* flash load, seven 40 fF samplers a side"]
    for side in ("p", "n"):
        for index in range(7):
            node = f"flash_{side}{index}"
            lines += [
                f"xflash_n_{side}{index} res{side} phi2 {node} 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
                f"xflash_p_{side}{index} res{side} phi2b {node} vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58",
                f"xflash_c_{side}{index} {node} vcm sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32",
            ]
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


def residue_deck(header, netlist):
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
    return ("residue amplifier gain at d1 = 0, then the worst dac step, then the calibration and dither steps\n"
            + includes(header, netlist)
            + RESIDUE
            + "\n* calibration controls, low until the calibration cycles\n"
            + calibration_controls(calibration, residue_timing()["stop"] + PERIOD)
            + "\n* inputs move 4.25 ns into a phi2, while the u plates hold the references and the x plates are shorted\n"
            + "* w = 0 for the calibration cycles is set early in the first one's phi1, after the held phi2 has been read\n"
            + inputs
            + "\n* phases, phi2 held in the measured cycle for the final value\n"
            + clock([*range(measured + 1), *calibration], hold=HOLD, held=measured)
            + "\n* decisions: d1 = 0 in the gain cycles, then +3, then -3 held with phi2, then 0 in the calibration cycles\n"
            + "\n".join(decision_lines) + "\n\n"
            + flash_load()
            + ".end\n")


def range_timing():
    """Read instants (ns) after RANGE_CYCLES cycles of each sign, each in a phase in which u stays still, and the stop."""
    return {
        "residue_high_v": PERIOD * RANGE_CYCLES + PHASE_END,
        "residue_low_v": PERIOD * (2 * RANGE_CYCLES + 1) + PHASE_END,
        "stop": PERIOD * (2 * RANGE_CYCLES + 2),
    }


def residue_range_deck(header, netlist):
    cycles = range(2 * RANGE_CYCLES + 2)
    spans = cycle_windows(DECISION, cycles)
    decision_lines = [pwl("vdpa", "dpa_source", pulses(spans)), pwl("vdnb", "dnb_source", pulses(spans))]
    decision_lines += [f"rdp{index} dpa_source dp{index} 100" for index in range(3)]
    decision_lines += [f"rdp{index} dp{index} 0 100" for index in range(3, 6)]
    decision_lines += [f"rdn{index} dn{index} 0 100" for index in range(3)]
    decision_lines += [f"rdn{index} dnb_source dn{index} 100" for index in range(3, 6)]
    switch_at = [SWITCH, PERIOD * (RANGE_CYCLES + 1) + SWITCH]
    inputs = (differential("u", 0.9, [0.0, RANGE_INPUT, -RANGE_INPUT], switch_at, 100)
              + differential("x1", 0.6, [0.0, 0.0, 0.0], switch_at, 100)
              + differential("x2", 0.6, [0.0, 0.0, 0.0], switch_at, 100))
    return ("residue amplifier driven past its output range in each sign at d1 = 0\n"
            + includes(header, netlist)
            + RESIDUE
            + "\n* calibration controls low\n"
            + "\n".join(f"v{control} {control} 0 0" for control in ("cal_en", *CONTROLS)) + "\n"
            + f"\n* u moves 4.25 ns into a phi2, positive from cycle 1 and negative from cycle {RANGE_CYCLES + 2}\n"
            + inputs
            + "\n* phases\n"
            + clock(cycles)
            + "\n* decisions: d1 = 0 in every cycle\n"
            + "\n".join(decision_lines) + "\n\n"
            + flash_load()
            + ".end\n")


def comparator_ramp(span=SPAN, step=RAMP_STEP):
    """Differential input at each strobe, from -span to +span in steps of step."""
    strobes = int(round(2 * span / step)) + 1
    return -span + step * np.arange(strobes)


def comparator_deck(header, netlist, count=COMPARATORS, span=SPAN, step=RAMP_STEP):
    inputs = comparator_ramp(span, step)
    slope = step / PERIOD
    stop = STROBE[0] + EDGE / 2 + PERIOD * (len(inputs) - 1) + DECISION_DELAY + 5
    start = -span - slope * (STROBE[0] + EDGE / 2)
    end = start + slope * stop
    lines = [
        f"{count} comparators, each with its own slow differential ramp",
        includes(header, netlist).rstrip(),
        "",
        "* the digital supply follows vdd at every corner",
        "vsupply vddd 0 {vdd}",
        "vcm cm 0 0.9",
        f"vstrobe strobe_source 0 pulse(0 {{vddd}} {STROBE[0]}n 100p 100p {STROBE[1]}n {PERIOD}n)",
    ]
    for index in range(count):
        lines += [
            "",
            f"vdiffp{index} srcp{index} cm pwl(0 {start / 2:.6g} {stop:.6g}n {end / 2:.6g})",
            f"vdiffn{index} srcn{index} cm pwl(0 {-start / 2:.6g} {stop:.6g}n {-end / 2:.6g})",
            f"rinp{index} srcp{index} inp{index} 2k",
            f"rinn{index} srcn{index} inn{index} 2k",
            f"xcinp{index} inp{index} 0 sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2",
            f"xcinn{index} inn{index} 0 sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2",
            f"rstrobe{index} strobe_source strobe{index} 300",
            f"xdut{index} inp{index} inn{index} strobe{index} outp{index} outn{index} valid{index} vddd 0 comparator",
            f"xcoutp{index} outp{index} 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7",
            f"xcoutn{index} outn{index} 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7",
            f"xcvalid{index} valid{index} 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7",
        ]
    return "\n".join(lines) + "\n.end\n", stop, inputs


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


def reads(signal, names, times):
    return "\n".join(f"meas tran {name} find {signal} at={times[name]:.6g}n" for name in names)


def deterministic(folder=None, header=None, netlist=None):
    """OTA gains, integrator steps, residue gain, settling, calibration and dither steps and the output limits at the corner of the header, without mismatch."""
    folder, header_text, netlist = corner_files(folder, header, netlist)
    nominal = folder / "header_nominal.spice"
    nominal.write_text(corner_header(header_text, mismatch=False))

    circuits = {f"ota_int{number}_ac.cir": f"ota_int{number} ac loop\n{includes(nominal, netlist)}{bench_circuit(f'ota_int{number}_ac')}.end\n"
                for number in (1, 2)}
    circuits["integrators.cir"] = integrator_deck(nominal, netlist)
    circuits["residue.cir"] = residue_deck(nominal, netlist)
    circuits["ota_swing.cir"] = f"ota swing\n{includes(nominal, netlist)}{bench_circuit('block_ota_swing')}.end\n"
    circuits["residue_range.cir"] = residue_range_deck(nominal, netlist)

    step_times = {}
    for cycle, label in ((BASELINE_CYCLE, "base"), (STEP_CYCLE, "step")):
        for signal in ("x1", "x2"):
            step_times[f"{signal}_{label}_start"] = PERIOD * cycle + PHASE_START
            step_times[f"{signal}_{label}_end"] = PERIOD * cycle + PHASE_END
    residue_times = residue_timing()
    residue_names = ["r1", "r2", "r_early", "r_final", *CAL_CYCLES]
    range_times = range_timing()
    range_names = ["residue_high_v", "residue_low_v"]

    control = "\n\n".join([
        ota_control(1),
        ota_control(2),
        f"""source integrators.cir
save v(x1p) v(x1n) v(x2p) v(x2n)
tran 0.05n {PERIOD * (STEP_CYCLE + 1):g}n 0 0.2n
let x1 = v(x1p)-v(x1n)
let x2 = v(x2p)-v(x2n)
{reads('x1', [name for name in step_times if name.startswith('x1')], step_times)}
{reads('x2', [name for name in step_times if name.startswith('x2')], step_times)}
print {' '.join(step_times)} > integrators.txt""",
        f"""source residue.cir
save v(resp) v(resn)
* tmax 0.2 ns, where the settling testbench uses 0.05 ns, moves the ss_hot settling error by 0.5% of itself in a third of the time
tran 0.05n {residue_times['stop']:g}n 0 0.2n
let r = v(resp)-v(resn)
{reads('r', residue_names, residue_times)}
print {' '.join(residue_names)} > residue.txt""",
        f"""source ota_swing.cir
dc vdrive -{SWING_DRIVE:g} {SWING_DRIVE:g} {SWING_STEP:g}
let x1 = v(x1p)-v(x1n)
let x2 = v(x2p)-v(x2n)
meas dc x1_high_v max x1
meas dc x1_low_v min x1
meas dc x2_high_v max x2
meas dc x2_low_v min x2
print x1_high_v x1_low_v x2_high_v x2_low_v > swing.txt""",
        f"""source residue_range.cir
save v(resp) v(resn)
tran 0.05n {range_times['stop']:g}n 0 0.2n
let r = v(resp)-v(resn)
{reads('r', range_names, range_times)}
print {' '.join(range_names)} > residue_range.txt""",
    ])
    results = simulate(folder, "deterministic", circuits, control,
                       ["ota.txt", "integrators.txt", "residue.txt", "swing.txt", "residue_range.txt"])

    ota = read_values(results["ota.txt"], ["ota1_phi2_db", "ota1_phi1_db", "ota2_phi2_db", "ota2_phi1_db"])
    steps = read_values(results["integrators.txt"], list(step_times))
    residue = read_values(results["residue.txt"], residue_names)
    swing = read_values(results["swing.txt"], ["x1_high_v", "x1_low_v", "x2_high_v", "x2_low_v"])
    residue_range = read_values(results["residue_range.txt"], range_names)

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


def noise_and_mismatch(folder=None, header=None, netlist=None, seed=SEED, count=COMPARATORS):
    """INT1's in-band noise estimate without mismatch, and the comparator offset sigma of one mismatch run."""
    folder, header_text, netlist = corner_files(folder, header, netlist)
    if re.search(r"\bklu\b", header_text, re.I):
        raise ValueError("the header selects KLU, which breaks .noise")
    nominal = folder / "header_nominal.spice"
    nominal.write_text(corner_header(header_text, mismatch=False))

    # mismatch switched on in a copy of the header, with a fixed ngspice seed so that every run at every corner takes the same draws
    mismatch = folder / "header_mismatch.spice"
    mismatch.write_text(corner_header(header_text, mismatch=True, seed=seed))
    comparators, stop, inputs = comparator_deck(mismatch, netlist, count)

    circuits = {
        "int1_noise.cir": f"int1 noise in the integrating phase\n{includes(nominal, netlist)}{bench_circuit('int1_noise')}.end\n",
        "comparators.cir": comparators,
    }
    outputs = " ".join(f"v(outp{index}) v(outn{index})" for index in range(count))
    lowest_bin = FS / RECORD

    # transient devices are silent, so the noise is an estimate from .noise of the Cs1 top plates in phi2
    control = f"""source int1_noise.cir
noise v(xint.sp,xint.sn) vup dec 20 1k 10g 1
setplot noise2
print all > noise_wide.txt
noise v(xint.sp,xint.sn) vup dec 40 {lowest_bin:.8g} {BAND:g} 1
setplot noise4
print all > noise_band.txt

source comparators.cir
save {outputs}
option reltol=1e-3
tran 50p {stop:.6g}n 0 2n
set wr_singlescale
set wr_vecnames
wrdata comparators.txt {outputs}"""
    results = simulate(folder, "noise_mismatch", circuits, control, ["noise_wide.txt", "noise_band.txt", "comparators.txt"])

    noise = inband_noise(read_values(results["noise_wide.txt"]), read_values(results["noise_band.txt"]), header_temperature(header_text) + 273.15)
    names = [f"v(out{side}{index})" for index in range(count) for side in "pn"]
    columns = decisions.read_columns(folder / "comparators.txt", names)
    trips = comparator_trips(columns, count, inputs, header_param(header_text, "vdd"))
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
