import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
SOURCES = ["rtl/capture.sv", "rtl/recombine.sv", "rtl/divider.sv", "rtl/calibration.sv", "rtl/weyhybrid_logic.sv",
           "model/weyhybrid_model.sv", "model/model_tb.sv"]
PARAMETERS = ["residue_gain", "calibration_step_ratio", "dither0_v", "dither1_v", "residue_settle_error", "ota1_gain_db", "ota2_gain_db", "int1_step_gain", "int2_step_gain",
              "noise_inband_v2", "subadc_sigma_v", "flash_sigma_v", "dac_unit_sigma", "seed"]

# a tone of 163 cycles in 2^14 samples at 20 MS/s, 199.0 kHz, coherent and prime to the record
TONE_BINS, RECORD = 163, 16384
RATE, BAND = 20e6, 625e3

# the kit's MIM matching coefficient, 0.47% um (design review of the architecture plan, DR-7)
MIM_MATCHING_UM = 0.0047
# a comparator offset reaches W through the adder's charge sharing, about 4.3 times larger (the plan's
# sub-ADC adder), and the residue through the flash input network, about 1.83 times (review case DR-4)
SUBADC_REFERRAL = 4.3
FLASH_REFERRAL = 1.83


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


def run(folder, values, options, name="model", root=ROOT):
    """Runs the model under the logic, from the sources under root; returns its printed figures and codes."""
    folder = Path(folder)
    parameters, codes = folder / f"{name}_parameters.txt", folder / f"{name}_codes.txt"
    write_parameters(parameters, values)
    image = compile_model(folder, root)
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


# the residue amplifier's deterministic block run, which the model takes whole
RESIDUE_KEYS = ["residue_gain", "calibration_step_ratio", "dither0_v", "dither1_v", "residue_settle_error", "ota1_gain_db",
                "ota2_gain_db", "int1_step_gain", "int2_step_gain"]


def quiet(measured):
    """Parameters of the deterministic block runs with no mismatch and no noise, as the transistor runs are."""
    values = {name: measured[name] for name in RESIDUE_KEYS}
    values.update({"noise_inband_v2": 0, "subadc_sigma_v": 0, "flash_sigma_v": 0, "dac_unit_sigma": 0, "seed": 1})
    return values


def tone_options(calibrate=True, amplitude=0.4):
    return (["+calibrate"] if calibrate else []) + [f"+tone_bins={TONE_BINS}", f"+record={RECORD}", f"+samples={RECORD}",
                                                    "+settling=32", f"+amplitude={amplitude}"]


# y at clock k after reset belongs to sample k - 3
PIPELINE = 3


def dc_options(vin_fs, settling=16, samples=32):
    return [f"+vin_fs={vin_fs}", f"+settling={settling + PIPELINE}", f"+samples={samples}"]
