import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
SOURCES = ["rtl/capture.sv", "rtl/recombine.sv", "rtl/divider.sv", "rtl/calibration.sv", "rtl/decimator.sv", "rtl/weyhybrid_logic.sv",
           "model/weyhybrid_model.sv", "model/model_tb.sv"]
LIMITS = ["x1_high_v", "x1_low_v", "x2_high_v", "x2_low_v", "residue_high_v", "residue_low_v"]
FLASH_SHIFTS = [f"flash_shift{index}_v" for index in range(7)]
PARAMETERS = ["residue_gain", "calibration_step_ratio", "dither0_v", "dither1_v", "residue_settle_error", "ota1_gain_db", "ota2_gain_db", "int1_step_gain", "int2_step_gain",
              "noise_inband_v2", "subadc_sigma_v", "flash_sigma_v", "dac_unit_sigma", "seed", *LIMITS, *FLASH_SHIFTS]

# a tone of 163 cycles in 2^14 samples at 20 MS/s, 199.0 kHz, coherent and prime to the record
TONE_BINS, RECORD = 163, 16384
RATE, BAND = 20e6, 625e3

# the kit's MIM matching coefficient, 0.47% um (design review of the architecture plan, DR-7)
MIM_MATCHING_UM = 0.0047
# a comparator offset reaches W through the adder's charge sharing, about 4.3 times larger (the plan's
# sub-ADC adder), and the residue through the flash's joined plates, about 2.5 times (flash_threshold with 30
# mismatch samples reads 6.4 mV of sigma at tt against the comparator's 2.55 mV)
SUBADC_REFERRAL = 4.3
FLASH_REFERRAL = 2.5


def dac_unit_sigma(netlist=ROOT / "spice" / "integrator1.spice"):
    """Relative sigma of one INT1 DAC unit from its drawn size and the kit's coefficient."""
    found = re.search(r"^xcp\s+\S+\s+\S+\s+sky130_fd_pr__cap_mim_m3_1\s+w=([\d.]+)\s+l=([\d.]+)", Path(netlist).read_text(), re.M)
    if not found:
        raise ValueError(f"no INT1 DAC unit (xcp) in {netlist}")
    width, length = map(float, found.groups())
    return MIM_MATCHING_UM / np.sqrt(width * length)


def write_parameters(path, values):
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise ValueError(f"model parameters missing: {', '.join(missing)}")
    unknown = [name for name in values if name not in PARAMETERS]
    if unknown:
        raise ValueError(f"not model parameters: {', '.join(unknown)}")
    Path(path).write_text("".join(f"{name} {float(values[name]):.9g}\n" for name in PARAMETERS))


def compile_model(folder, root=ROOT):
    image = Path(folder) / "model_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), *[str(Path(root) / name) for name in SOURCES]],
                   check=True, capture_output=True, text=True)
    return image


def run(folder, values, options, name="model", root=ROOT, image=None):
    """Runs the model under the logic, from the sources under root or a compiled image; returns its printed figures and codes."""
    folder = Path(folder)
    parameters, codes = folder / f"{name}_parameters.txt", folder / f"{name}_codes.txt"
    write_parameters(parameters, values)
    image = image or compile_model(folder, root)
    done = subprocess.run(["vvp", "-n", str(image), f"+params={parameters}", f"+codes={codes}", *options],
                          capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "ERROR" in done.stdout:
        raise RuntimeError(f"the model failed ({done.returncode}): {done.stdout.strip()[-400:]} {done.stderr.strip()[-400:]}")
    printed = dict(re.findall(r"^(\w+) = (-?\d+)$", done.stdout, re.M))
    words = codes.read_text().split()
    if not words or not all(re.fullmatch(r"-?\d+", word) for word in words):
        raise RuntimeError("the model wrote no codes or a code that is not a number")
    return {key: int(value) for key, value in printed.items()}, np.array([int(word) for word in words])


# the deterministic block runs, which the model takes whole
RESIDUE_KEYS = ["residue_gain", "calibration_step_ratio", "dither0_v", "dither1_v", "residue_settle_error", "ota1_gain_db",
                "ota2_gain_db", "int1_step_gain", "int2_step_gain", *LIMITS]


def quiet(measured, flash_shifts=None):
    """Parameters of the deterministic block runs with no mismatch and no noise, as the transistor runs are.

    The flash thresholds sit at their places unless the shifts of the flash's block run are given.
    """
    values = {name: measured[name] for name in RESIDUE_KEYS}
    values.update({"noise_inband_v2": 0, "subadc_sigma_v": 0, "flash_sigma_v": 0, "dac_unit_sigma": 0, "seed": 1})
    values.update(flash_shifts if flash_shifts is not None else {name: 0.0 for name in FLASH_SHIFTS})
    return values


def tone_options(calibrate=True, amplitude=0.4):
    return (["+calibrate"] if calibrate else []) + [f"+tone_bins={TONE_BINS}", f"+record={RECORD}", f"+samples={RECORD}",
                                                    "+settling=32", f"+amplitude={amplitude}"]


# y at clock k after reset belongs to sample k - 3
PIPELINE = 3


def dc_options(vin_fs, settling=16, samples=32):
    return [f"+vin_fs={vin_fs}", f"+settling={settling + PIPELINE}", f"+samples={samples}"]


# the first listed input is sampled two rises before the first code that +settling=3 writes
LISTED_LEAD = 2


def run_listed(folder, values, volts, name="listed", image=None):
    """The model on one differential input (V) a sample from rest; the printed figures, and y of each sample in order."""
    volts = np.asarray(volts, dtype=float)
    if volts.ndim != 1 or volts.size == 0 or not np.all(np.isfinite(volts)):
        raise ValueError("the input must be a non-empty list of finite volts")
    path = Path(folder) / f"{name}_input.txt"
    path.write_text("".join(f"{value:.9f}\n" for value in np.concatenate([np.zeros(LISTED_LEAD), volts])))
    printed, codes = run(folder, values, [f"+input={path}", f"+settling={LISTED_LEAD + 1}", f"+samples={volts.size}"], name, image=image)
    if codes.size != volts.size:
        raise RuntimeError(f"the model wrote {codes.size} codes for {volts.size} inputs")
    return printed, codes


FULL_SCALE_V = 0.8
FULL_SCALE_CODE = 24576
RECOVERY_WINDOW = 8
RECOVERY_TOLERANCE = 512

# the overload bench's input: 12 samples at 0, then two overloads of 10 samples, each followed by 14
# samples inside the range; returns at samples 22 and 46
OVERLOAD_SEGMENTS = (12, 10, 14, 10, 14)
OVERLOAD_SEQUENCE = ((1.25, 0.5), (-2.0, -0.1))
OVERLOAD_STEPS = (OVERLOAD_SEQUENCE, ((2.0, 0.1), (-2.0, -0.1)), ((1.25, 0.9), (-1.25, -0.9)), ((1.25, 0.0), (-1.25, 0.0)),
                  ((2.0, -0.9), (-2.0, 0.9)))


def overload_levels(steps=OVERLOAD_SEQUENCE):
    """Input level of each sample (full-scale units) for two steps (overload, return) in the overload bench's timing, and the returns."""
    (first, first_return), (second, second_return) = steps
    levels = np.repeat([0.0, first, first_return, second, second_return], OVERLOAD_SEGMENTS)
    starts = np.cumsum(OVERLOAD_SEGMENTS)
    return levels, [int(starts[1]), int(starts[3])]


def overload_returns(levels):
    """Samples at which the input comes back inside full scale from beyond it."""
    levels = np.asarray(levels, dtype=float)
    return [index for index in range(1, levels.size) if abs(levels[index - 1]) > 1 and abs(levels[index]) <= 1]


def overload_figures(codes, levels, returns):
    """Recovery and wrong-sign codes of y around each return from overload.

    codes[i] is y of sample i and levels[i] the input of sample i in full-scale units (24576 codes).
    For each return r (a sample inside full scale after one beyond it), the input holds one level
    from r to the next change or the end of the record, the segment after the return. Its recovery
    is the number of cycles from r until the trailing mean of RECOVERY_WINDOW codes stays within
    RECOVERY_TOLERANCE codes of 24576 times that level to the segment's end; a segment that has not
    settled by its end gives its own length, so segments must be longer than any bound checked.
    Wrong-sign codes are those of the opposite sign to the input, from the start of the overload
    through the segment after the return; samples at level 0 have no wrong sign.
    Returns {"recovery_cycles": [...], "wrong_sign": [...]}, one entry a return, in the given order.
    """
    codes = np.asarray(codes, dtype=float)
    levels = np.asarray(levels, dtype=float)
    if codes.ndim != 1 or codes.size == 0 or codes.shape != levels.shape:
        raise ValueError(f"need as many codes as levels, and at least one ({codes.size} and {levels.size})")
    if not (np.all(np.isfinite(codes)) and np.all(np.isfinite(levels))):
        raise ValueError("a code or level is not a finite number")
    if len(returns) == 0:
        raise ValueError("no return from overload given")
    recovery, wrong = [], []
    for sample in returns:
        if int(sample) != sample or not RECOVERY_WINDOW - 1 <= sample < codes.size:
            raise ValueError(f"return {sample} is outside the record or too near its start")
        sample = int(sample)
        if not abs(levels[sample - 1]) > 1 >= abs(levels[sample]):
            raise ValueError(f"sample {sample} is no return from overload ({levels[sample - 1]} to {levels[sample]})")
        end = sample + 1
        while end < levels.size and levels[end] == levels[sample]:
            end += 1
        start = sample - 1
        while start > 0 and levels[start - 1] == levels[sample - 1]:
            start -= 1

        means = np.array([codes[index - RECOVERY_WINDOW + 1:index + 1].mean() for index in range(sample, end)])
        outside = np.flatnonzero(np.abs(means - FULL_SCALE_CODE * levels[sample]) > RECOVERY_TOLERANCE)
        recovery.append(int(outside[-1]) + 1 if outside.size else 0)

        signs = np.sign(levels[start:end])
        wrong.append(int(np.sum(signs * np.sign(codes[start:end]) < 0)))
    return {"recovery_cycles": recovery, "wrong_sign": wrong}


# calibration on any input: the inputs that the calibration may meet, in full-scale units, and the
# clocks that the loop spends on each before cal_start, enough for the overload state at +-2
CALIBRATION_DC = (-1.0, -0.5, 0.0, 0.5, 1.0, 2.0, -2.0)
CALIBRATION_TONES_DBFS = (-40.0, -1.0)
CALIBRATION_LEAD = 256


def calibration_inputs():
    """(name, options) of a calibration run on each input, each writing a single code."""
    inputs = [(f"dc {level:+g}", [f"+vin_fs={level}"]) for level in CALIBRATION_DC]
    inputs += [(f"tone {level:g} dBFS", [f"+tone_bins={TONE_BINS}", f"+record={RECORD}",
                                         f"+amplitude={FULL_SCALE_V * 10 ** (level / 20):.9f}"])
               for level in CALIBRATION_TONES_DBFS]
    return [(name, ["+calibrate", f"+lead={CALIBRATION_LEAD}", *options, "+settling=0", "+samples=1"]) for name, options in inputs]


def gain_error_pct(g, ga):
    """|G - Ga| / Ga in %, the worst of several G when a list is given."""
    values = np.atleast_1d(np.asarray(g, dtype=float))
    if values.size == 0 or not np.all(np.isfinite(values)) or not (np.isfinite(ga) and ga > 0):
        raise ValueError("need at least one finite G and a positive residue gain")
    return float(np.max(np.abs(values - ga)) / ga * 100)


# wake-up: codes out by 2 us (40 clocks) after the pd request falls, which reaches the converter two
# clocks later through the logic's synchroniser, and whose samples appear PIPELINE clocks after they
# are taken; the last 32 of them form the mean
WAKE_CLOCKS = 40
WAKE_SYNCHRONISER = 2
WAKE_WINDOW = 32
WAKE_SETTLED_START = 256
WAKE_SETTLED_LENGTH = 1024
WAKE_LEVELS = (-0.5, 0.0, 0.5)
WAKE_PD_AT = 64
WAKE_PD_SAMPLES = 64


def wake_error_pct(codes, first_awake):
    """Distance in % of full scale of the 32-code mean that ends 2 us after pd falls from the settled mean.

    codes[i] is y of sample i and first_awake the first sample taken with pd low. The settled mean is
    that of WAKE_SETTLED_LENGTH codes from WAKE_SETTLED_START samples after the wake-up.
    """
    codes = np.asarray(codes, dtype=float)
    last = first_awake + WAKE_CLOCKS - WAKE_SYNCHRONISER - PIPELINE
    settled_end = first_awake + WAKE_SETTLED_START + WAKE_SETTLED_LENGTH
    if codes.ndim != 1 or not np.all(np.isfinite(codes)):
        raise ValueError("codes must be a list of finite numbers")
    if int(first_awake) != first_awake or first_awake < 0 or settled_end > codes.size:
        raise ValueError(f"need codes through sample {settled_end} after a wake-up at {first_awake}, have {codes.size}")
    window = codes[last - WAKE_WINDOW + 1:last + 1].mean()
    settled = codes[first_awake + WAKE_SETTLED_START:settled_end].mean()
    return float(abs(window - settled) / FULL_SCALE_CODE * 100)


def wake_options(level):
    """A DC input with a power-down pulse; the first code written belongs to sample 0 and the wake-up is at sample WAKE_PD_AT + WAKE_PD_SAMPLES."""
    samples = WAKE_PD_AT + WAKE_PD_SAMPLES + WAKE_SETTLED_START + WAKE_SETTLED_LENGTH
    return [*dc_options(level, settling=64, samples=samples), f"+pd_at={WAKE_PD_AT}", f"+pd_samples={WAKE_PD_SAMPLES}"]
