# Real-number model

The amplifier has a SystemVerilog model, `chopamp_model` in `model/chopamp_model.sv`, for records that are too long for the transistors, such as the Dicke-mode record. We take its gain, bandwidth, offset and noise from block runs of the transistors at the same corner. `model/run_model.py` makes those runs, writes the parameter file, runs the model's testbenches in Icarus and compares the model with the transistors. signoff runs it as the command bench `model`, once a corner.

## Equations

The model updates its differential output once every step T (STEP_S):

    vout[n] = vout[n-1] + a * (GAIN * (vin + OFFSET_V + vn[n]) - vout[n-1])
    a = 1 - exp(-2 pi BANDWIDTH_HZ T)

This is a single pole at BANDWIDTH_HZ. The output is held at zero while en is low or rst is high.

The input noise vn has the one-sided density S(f) = K_W^2 + K_F^2/f:
- The white part is one Gaussian sample a step with a sigma of K_W sqrt(0.5/T), which spreads K_W^2 up to the Nyquist frequency.
- The 1/f part is a sum of first-order processes with three poles a decade, from FLICKER_LOW_HZ up to the Nyquist frequency. Each carries a variance of K_F^2 ln(10^(1/3)), so the sum has the density K_F^2/f between the end poles.

The noise uses a fixed SEED and keeps running while en is low, so a record does not depend on when the amplifier was enabled.

| Port | Direction | Type | Meaning |
|---|---|---|---|
| en | input | logic | enable |
| rst | input | logic | reset, output held at zero |
| vin | input | real | differential input, V |
| vout | output | real | differential output, V |

## Parameters

| Parameter | Unit | Block run | Measure |
|---|---|---|---|
| GAIN | V/V | static-chopper .ac | peak of abs(v(outp,outn)) from 0.1 Hz to 1 MHz |
| BANDWIDTH_HZ | Hz | static-chopper .ac | frequency above the peak where the gain is 3 dB down |
| OFFSET_V | V | chopped transient, 2 mV peak at 1 kHz | mean output from 100 us to 1.1 ms (one whole period), divided by GAIN |
| K_W | V/rtHz | static-chopper .noise | fit of S = k_w^2 + k_f^2/f from 1 kHz to 10 kHz |
| K_F | V | static-chopper .noise | same fit |

The static-chopper deck is the noise bench's circuit with its own .control: the choppers are held in phase 1, Rhold (1 TOhm, noiseless) holds vg at vcm_in, and Gdc (1 pS) closes the loop at DC. The chopped transient is the gain bench: 2 mV peak at 1 kHz, 1.1 ms with a 500 ns maximum step, and its gain is the tone amplitude of `benches/measure.py` over 100 us to 1.1 ms. Both decks include the corner's models and the extracted core from signoff, so no schematic of the core is simulated.

The parameter file `chopamp_params.svh` is written into the run folder. It holds `localparam real` values named MODEL_GAIN, MODEL_BANDWIDTH_HZ, MODEL_OFFSET_V, MODEL_K_W and MODEL_K_F, and a testbench includes it inside its module.

`python3 model/run_model.py params` runs the static-chopper deck alone and writes the same file, in about 7 s at tt. There is no transient in that mode, so OFFSET_V is the DC output of the static loop from .op, divided by GAIN. Without mismatch and with the choppers static it is the systematic offset of the static loop (5e-14 V at tt), not the chopped residual.

## Noise fit

ngspice cannot simulate the noise of running choppers, so we fit the input-referred .noise spectrum of the static-chopper deck. The fit is a linear least squares on (1, 1/f) with every point weighted by 1/S, in `model/noise_fit.py`. It stops on a negative coefficient, on a non-finite or non-positive value, and on fewer than three points in the band. `run_model.py` also stops when the fitted curve misses the spectrum by more than 20 % anywhere in the band.

The band runs from 1 kHz to 10 kHz for these reasons:
- At ff_hot the pseudo-resistors are about a hundred times lower in value than at ss_hot, and their noise on vg, falling as 1/f^2, dominates the static spectrum up to about 1.5 kHz (52 uV/rtHz at 1 Hz). In ngspice's per-device noise at 10 Hz, the four pseudo-resistor devices give 99 % of the noise power. A band that started at 10 Hz gave a negative white term at this corner. At tt and the slow corners the same region ends below 2 Hz.
- The upper edge stays at about half the closed-loop bandwidth of the slowest corner (18.1 kHz at ss_hot).
- The 1/f corner, k_f^2/k_w^2, lies between 2.7 kHz and 3.2 kHz at tt and the slow corners, inside the band, so both terms are seen. At ff_hot it lies at 9.9 kHz (the run under Results).

The transistors' flicker noise falls as about f^-0.92 rather than f^-1. On the first drawn core a fit from 10 Hz to 10 kHz missed the tt spectrum by 15 %, while the chosen band missed it by 2 % (0.7 % on this revision). Because k_f is taken near the corner, the fitted density overstates the static spectrum at low frequency: on the first drawn core at tt it gave 3.5e-13 V^2/Hz at 10 Hz, against 2.4e-13 V^2/Hz from .noise.

The fit takes the power form S = k_w^2 + k_f^2/f, which the Dicke prediction assumes. "System-on-Chip 36.8 GHz Radiometer for Space-Based Observation of Solar Flares: Feasibility Study in 0.25 um SiGe BiCMOS Technology", Section 4.1, Eq. 10, writes the detector's noise as amplitudes added, k_f/sqrt(f) + k_w, which is a different curve.

## What the noise stands for

K_W stands for the chopped baseband floor. At tt and the slow corners the fitted k_w is 2 % under the static .noise density at 50 kHz (24.5 against 25.0 nV/rtHz at tt). At ff_hot it is 20.8 nV/rtHz against 26.6 nV/rtHz at 50 kHz (the run under Results), because the pseudo-resistor noise at the bottom of the band raises the fitted 1/f term and lowers the white one.

K_F is the 1/f term of the static amplifier, and at ff_hot it also carries part of the pseudo-resistor noise. Both enter ahead of the output chopper, which moves them to the chopper frequency in the running amplifier. The Dicke prediction and the model's record that carry K_F are therefore an upper bound for the chopped amplifier.

## Dicke record

`model/dicke_tb.sv` runs the model with en high, rst low and vin at zero, with a 1 ms step. The integration time tau is 10 ms and the calibration period t_c is 1 s. In each period the first tau-window average is the calibration reference, and every later window's average minus the reference is one record value, divided by GAIN. This is the calibration-plus-integrator band-pass of the paper's Section 5, Eq. 16, with |H|^2 = 2 from 1/(2 t_c) to 1/(2 tau). The testbench runs 400 periods (400 s) with seed 1 and prints the rms and its statistical error, which it takes from the spread of the periods' mean squares (2.0 % at every corner under Results).

The prediction is rms = sqrt(k_w^2/tau + 2 k_f^2 ln(t_c/tau)) (Section 5, Eqs. 16 to 18), and the bench prints the rms error against it.

For white noise the record's variance is exactly k_w^2/tau. For 1/f noise the record value of window j sees |H|^2 = 4 sin^2(pi f j tau) sinc^2(pi f tau), and averaged over j = 1 to 99 it collects 10.25 k_f^2 of variance, against 2 ln 100 = 9.21 k_f^2 for the ideal band-pass. The model's record therefore reads 5.5 % above the prediction when 1/f noise dominates (5.7 % for the model's discrete generator at a 1 ms step).

We checked the noise generator against this with synthetic coefficients (GAIN 100, BANDWIDTH_HZ 20 kHz, 1000 periods, seed 1):

| k_w | k_f | Record rms | Prediction | Expected for the record | Statistical error |
|---|---|---|---|---|---|
| 30 nV/rtHz | 0 | 0.2983 uV | 0.3000 uV | 0.3000 uV | 1.1 % |
| 0 | 1.6 uV | 5.201 uV | 4.856 uV | 5.135 uV | 1.3 % |
| 30 nV/rtHz | 1.6 uV | 5.211 uV | 4.865 uV | 5.144 uV | 1.3 % |

Ten more seeds (2 to 11) of the 1/f case at 200 periods each gave a mean of 5.162 uV with a spread of 2.4 % between seeds. These runs were made by hand on 2026-12-20 and are not part of CI, where the unit tests carry a 30-period version.

## Gain

`model/gain_tb.sv` drives the model with a 2 mV peak sine at 1 kHz, asserts en at 1 us and releases rst at 12 us, as the gain bench does, and writes `time vd` every 0.5 us to 1.1 ms. The same tone amplitude reads it. The noise is left out of this testbench, because ngspice leaves it out of the transistor transient. With synthetic parameters (GAIN 100, BANDWIDTH_HZ 20 kHz) it read 39.98916 dB, against 39.98916 dB for a single pole.

## Results

From the model bench in the clean-clone CI run of 2026-12-20 on 8 cores, with the redrawn first stage extracted and stage2, bias, clock_driver and ripple_loop as schematics. The static runs hold the ripple-reduction loop (rrl_en low), and the transistor transient runs it. The run time is the wall time of one corner under the full run's load.

| Corner | Transistor gain | Model gain | gain_err_db | Bandwidth | Offset | k_w | k_f | Fit miss | Record rms | Prediction | rms_err_pct | Run time |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 39.987 dB | 39.988 dB | 0.001 | 22.2 kHz | -0.027 uV | 24.5 nV/rtHz | 1.38 uV | 0.7 % | 4.50 uV | 4.19 uV | 7.6 | 3.4 min |
| ss_cold | 39.989 dB | 39.983 dB | 0.005 | 18.4 kHz | -0.014 uV | 21.8 nV/rtHz | 1.24 uV | 0.8 % | 4.05 uV | 3.76 uV | 7.6 | 3.5 min |
| ss_hot | 39.991 dB | 39.983 dB | 0.008 | 18.0 kHz | -0.034 uV | 27.4 nV/rtHz | 1.42 uV | 0.6 % | 4.64 uV | 4.32 uV | 7.6 | 3.3 min |
| ff_hot | 39.985 dB | 39.991 dB | 0.006 | 28.3 kHz | -0.033 uV | 20.8 nV/rtHz | 2.07 uV | 14.0 % | 6.77 uV | 6.29 uV | 7.7 | 3.1 min |

The rms error is almost the same at every corner because the seed is fixed and 1/f noise dominates the record. It is the 5.7 % of the record's own response plus 1.8 % of statistical error in this seed.

## Running

The bench is the command `python3 model/run_model.py` with the cells core, stage2, bias, clock_driver and ripple_loop. It prints these figures:

| Figure | Meaning |
|---|---|
| gain_err_db | abs(model gain - transistor gain) at 1 kHz, dB |
| rms_err_pct | abs(record rms - prediction) / prediction, % |
| gain_db, model_gain_db | transistor and model gain at 1 kHz |
| static_gain_db, bandwidth_khz, offset_uv | the parameters GAIN, BANDWIDTH_HZ and OFFSET_V |
| k_w_nv, k_f_nv | the fitted K_W (nV/rtHz) and K_F (nV) |
| fit_low_hz, fit_high_hz, fit_residual_pct | the fit band and the fit's largest miss in it |
| rms_uv, rms_stat_err_pct, rms_predicted_uv | the record rms, its statistical error and the prediction |

The run folder keeps every deck and log, the .ac and .noise tables, `noise_fit.dat` (spectrum, fitted curve and band, for plots), `gain.dat` (the transistor transient), `model_gain.dat`, the first five periods of the Dicke record in `dicke_record.dat`, and the parameter file. The script exits non-zero when ngspice reports an error or exits non-zero, when a table or printed value is missing, when the fit fails, and when Icarus fails.

The unit tests (`make unit`) feed the fit spectra with known k_w and k_f, and run the gain testbench and a 30-period record in Icarus with known parameters.
