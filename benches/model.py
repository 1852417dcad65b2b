#!/usr/bin/env python3
"""Real-number model under the logic, with parameters from this corner's block runs: calibration, then a tone."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from weyhybrid import blocks, model  # noqa: E402
from weyhybrid.spectrum import sndr_db  # noqa: E402


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    measured = {**blocks.deterministic(folder), **blocks.noise_and_mismatch(folder)}
    values = {name: measured[name] for name in model.RESIDUE_KEYS}
    values.update({
        "noise_inband_v2": measured["noise_inband_v2"],
        "subadc_sigma_v": model.SUBADC_REFERRAL * measured["comparator_sigma_v"],
        "flash_sigma_v": model.FLASH_REFERRAL * measured["comparator_sigma_v"],
        "dac_unit_sigma": model.dac_unit_sigma(),
        "seed": int(os.environ.get("SIGNOFF_SEED") or 1),
    })
    printed, codes = model.run(folder, values, model.tone_options())

    g = printed["g_q16"] / 65536
    for name, value in measured.items():
        print(f"{name} = {value:.6g}")
    print(f"sndr_db = {sndr_db(codes, model.RATE, model.BAND):.3f}")
    print(f"g = {g:.5f}")
    print(f"g_error_pct = {abs(g - values['residue_gain']) / values['residue_gain'] * 100:.4f}")
    print(f"cal_fail = {printed['cal_fail']}")
    print(f"dac_unit_sigma_pct = {values['dac_unit_sigma'] * 100:.4f}")


if __name__ == "__main__":
    main()
