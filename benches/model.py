#!/usr/bin/env python3
"""Real-number model under the logic, with parameters from this corner's block runs: calibration on a tone and on other inputs, a tone, overload and wake-up."""

import os
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from weyhybrid import blocks, model  # noqa: E402
from weyhybrid.spectrum import sndr_db  # noqa: E402

# ovr must stay low on a -1 dBFS tone and on DC anywhere inside 0.9 of full scale
LOUD_TONE_V = model.FULL_SCALE_V * 10 ** (-1 / 20)
DC_LEVELS = np.linspace(-0.9, 0.9, 19)
DC_SAMPLES = 300


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    measured = {**blocks.deterministic(folder), **blocks.noise_and_mismatch(folder), **blocks.flash_thresholds(folder)}
    values = {name: measured[name] for name in model.RESIDUE_KEYS + model.FLASH_SHIFTS}
    values.update({
        "noise_inband_v2": measured["noise_inband_v2"],
        "subadc_sigma_v": model.SUBADC_REFERRAL * measured["comparator_sigma_v"],
        "flash_sigma_v": model.FLASH_REFERRAL * measured["comparator_sigma_v"],
        "dac_unit_sigma": model.dac_unit_sigma(),
        "seed": int(os.environ.get("SIGNOFF_SEED") or 1),
    })
    image = model.compile_model(folder)
    printed, codes = model.run(folder, values, model.tone_options(), image=image)

    loud, _ = model.run(folder, values, model.tone_options(calibrate=False, amplitude=LOUD_TONE_V), "loud_tone", image=image)
    dc_ovr = sum(model.run(folder, values, model.dc_options(level, settling=0, samples=DC_SAMPLES), "dc", image=image)[0]["ovr_samples"]
                 for level in DC_LEVELS)

    overload = {}
    for steps in model.OVERLOAD_STEPS:
        levels, returns = model.overload_levels(steps)
        _, overload_codes = model.run_listed(folder, values, levels * model.FULL_SCALE_V, "overload", image=image)
        overload[steps] = model.overload_figures(overload_codes, levels, returns)
    sequence = overload[model.OVERLOAD_SEQUENCE]

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    any_input = {name: model.run(folder, values, options, "calibration", image=image)[0] for name, options in model.calibration_inputs()}
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    calibration_cpu = after.ru_utime + after.ru_stime - used.ru_utime - used.ru_stime

    wake = {}
    for level in model.WAKE_LEVELS:
        _, wake_codes = model.run(folder, values, model.wake_options(level), "wake", image=image)
        wake[level] = model.wake_error_pct(wake_codes, model.WAKE_PD_AT + model.WAKE_PD_SAMPLES)

    g = printed["g_q16"] / 65536
    for name, value in measured.items():
        print(f"{name} = {value:.6g}")
    print(f"sndr_db = {sndr_db(codes, model.RATE, model.BAND):.3f}")
    print(f"g = {g:.5f}")
    print(f"g_error_pct = {abs(g - values['residue_gain']) / values['residue_gain'] * 100:.4f}")
    print(f"cal_fail = {printed['cal_fail']}")
    any_g = [figures["g_q16"] / 65536 for figures in any_input.values()]
    print(f"g_error_any_input_pct = {model.gain_error_pct(any_g, values['residue_gain']):.4f}")
    print(f"cal_fail_any_input = {printed['cal_fail'] + sum(figures['cal_fail'] for figures in any_input.values())}")
    for (name, figures), g_any in zip(any_input.items(), any_g):
        print(f"# calibration on {name}: G {g_any:.5f}, error {model.gain_error_pct(g_any, values['residue_gain']):.4f}%, cal_fail {figures['cal_fail']}")
    print(f"# {len(any_input)} calibrations on other inputs: {calibration_cpu:.1f} s of CPU")
    print(f"wake_error_pct = {max(wake.values()):.4f}")
    for level, error in wake.items():
        print(f"# wake-up at {level:+g} of full scale: 32-code mean {error:.4f}% of full scale from its settled value")
    print(f"dac_unit_sigma_pct = {values['dac_unit_sigma'] * 100:.4f}")
    print(f"ovr_tone_samples = {loud['ovr_samples']}")
    print(f"ovr_dc_samples = {dc_ovr}")
    print(f"overload_recovery_cycles = {max(sequence['recovery_cycles'])}")
    print(f"overload_wrong_sign = {sum(sequence['wrong_sign'])}")
    print(f"overload_recovery_all_cycles = {max(max(figures['recovery_cycles']) for figures in overload.values())}")
    print(f"overload_wrong_sign_all = {sum(sum(figures['wrong_sign']) for figures in overload.values())}")
    for (first, second), figures in overload.items():
        print(f"# {first[0]:+g} to {first[1]:+g} and {second[0]:+g} to {second[1]:+g} of full scale: recovery "
              f"{figures['recovery_cycles']} cycles, wrong-sign codes {figures['wrong_sign']}")


if __name__ == "__main__":
    main()
