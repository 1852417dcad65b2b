#!/usr/bin/env python3
"""Whole converter from a supply ramp at one DC input: codes through the RTL, power, the residue path, and the model at the same input."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from weyhybrid import blocks, converter, decisions, model  # noqa: E402

SETTLING, MEASURED = 16, 32
SAMPLES = SETTLING + MEASURED


def main():
    folder = Path(converter.setting("DIR"))
    vdd, vddd = float(converter.setting("VDD")), float(converter.setting("VDDD", converter.setting("VDD")))
    vin_fs = float(converter.setting("VIN_FS"))
    inputs = f"vvinp vinp_source 0 pwl(0 0 100n {0.9 + 0.4 * vin_fs})\nvvinn vinn_source 0 pwl(0 0 100n {0.9 - 0.4 * vin_fs})"
    measures = [converter.average(f"i{name}", f"i(vv{name})", SETTLING, SAMPLES) for name in ("dda", "ddd", "refp", "refn", "cm")]
    measures.append(converter.average("vibias", "v(ibias)", SETTLING, SAMPLES))
    text, cpu = converter.simulate(folder, converter.deck(f"adc_dc at vin_fs = {vin_fs}", vdd, vddd, inputs, SAMPLES, measures))
    record = converter.Record(folder, SAMPLES, vddd)

    window = slice(SETTLING, SAMPLES)
    codes = record.codes[window]
    misses, judged = decisions.flash_misses(record.u[window], record.x1[window], record.x2[window], record.d1_value[window], record.d2_count[window])
    residue_error = record.residue[window] - decisions.expected_residue(record.u, record.x1, record.x2, record.d1_value)[window]

    print(f"mean_code = {codes.mean():.3f}")
    print(f"ideal_code = {decisions.FULL_SCALE_CODE * vin_fs:.3f}")
    print(f"code_error_pct = {decisions.code_error_pct(codes, vin_fs):.5f}")
    print(f"code_spread = {int(codes.max() - codes.min())}")
    print(f"power_mw = {-converter.measured(text, 'idda') * vdd * 1e3:.5f}")
    print(f"power_vddd_mw = {-converter.measured(text, 'iddd') * vddd * 1e3:.5f}")
    print(f"iref_p_ua = {-converter.measured(text, 'irefp') * 1e6:.4f}")
    print(f"iref_n_ua = {-converter.measured(text, 'irefn') * 1e6:.4f}")
    print(f"icm_ua = {-converter.measured(text, 'icm') * 1e6:.4f}")

    # every source's delivered power: the supplies, the references at the bench's 1.3, 0.5 and 0.9 V, and ibias
    # at the voltage of its pin; vrefn takes the ladder current back, so its share is negative
    delivered = {
        "vdda": -converter.measured(text, "idda") * vdd,
        "vddd": -converter.measured(text, "iddd") * vddd,
        "vrefp": -converter.measured(text, "irefp") * 1.3,
        "vrefn": -converter.measured(text, "irefn") * 0.5,
        "vcm": -converter.measured(text, "icm") * 0.9,
        "ibias": 10e-6 * converter.measured(text, "vibias"),
    }
    print(f"power_references_mw = {(delivered['vrefp'] + delivered['vrefn'] + delivered['vcm'] + delivered['ibias']) * 1e3:.5f}")
    print(f"power_total_mw = {sum(delivered.values()) * 1e3:.5f}")
    print(f"d2_mismatches = {misses}")
    print(f"d2_judged = {judged}")
    print(f"residue_error_mv = {1e3 * np.max(np.abs(residue_error)):.3f}")
    print(f"x1_peak_mv = {1e3 * np.max(np.abs(record.x1[window])):.2f}")
    print(f"x2_peak_mv = {1e3 * np.max(np.abs(record.x2[window])):.2f}")
    print(f"cpu_s_per_cycle = {cpu / (SAMPLES + 5):.3f}")

    # the model with this corner's block runs, no mismatch and no noise, as the transistors ran
    _, model_codes = model.run(folder, model.quiet(blocks.deterministic(folder)), model.dc_options(vin_fs, SETTLING, MEASURED))
    print(f"model_mean_code = {model_codes.mean():.3f}")
    print(f"agreement_pct = {abs(model_codes.mean() - codes.mean()) / decisions.SPAN_CODES * 100:.5f}")


if __name__ == "__main__":
    main()
