# Whole-circuit deck settings that move the samples

Three quarters of a whole-converter run is device evaluation (182 of 244 s in the adc_dc deck at tt, vin_fs = 0.5, by ngspice's rusage), so the CPU follows the count of time points and iterations. Settings that cut that count were tried on the adc_dc deck at tt and vin_fs = 0.5 (48 samples), run by ngspice directly and judged against the deck as it stands. A setting passes only if every D1 and D2 is the same and the sampled X1, X2 and residue are within 0.2 mV in every cycle. None passed.

| Setting | Accepted time points | Iterations | Samples against the deck as it stands |
|---|---|---|---|
| as it stands (trapezoidal, reltol=1e-3, trtol=7, TMAX 1 ns) | 9021 | 55685 | |
| TMAX 2 ns | 8239 | 53723 | one D2 differs (sample 35, y at 3 samples), residue 3.0 mV, X2 1.2 mV |
| bypass=1 | 9090 | 56222 | 16 D1 and 29 D2 differ, X1 267 mV |
| trtol=3 | 13875 | 80359 | three D2 differ, residue 8.6 mV, X2 4.3 mV |

Gear integration was tried on a 13-cycle copy of the overload deck with int_reset held off. It took 4006 time points against 2631 and left the residue 4.5 mV from a run at reltol=1e-4, against 6.1 mV for the trapezoidal rule.

TMAX 2 ns saved 9% of the time points and 4% of the iterations, and bypass changed the run outright. The samples of the deck as it stands carry a numerical error of several millivolts. trtol=3 moved the residue by up to 8.6 mV, and in the short overload copy trtol=3 came within 0.5 mV of reltol=1e-4 where trtol=7 was 6.1 mV away. Each change of the step control that was tried therefore moved the samples by more than 0.2 mV, and a D2 within a few millivolts of a flash threshold changed with it. The rows that adc_dc judges have far wider margins than that error (the mean code within 0.5% of full scale, residue_consistency outside 30 mV of a threshold).

The CPU of identical runs varied from 161 to 248 s on the shared machine, so the counts above are the measure.
