# LO-cycle averages biased by a 20 ns time step

Every bench that averages over LO cycles ran its transients with a 20 ns maximum time step. The lowpass integrates the chopped mixer output, and at that step the integration error alone biased the average at the pins by about 0.2% of full scale. At typ it made most of the detect_typ figure (0.23% FS) and of the settling figure (0.34%).

Each averaging bench now takes its maximum step from `.param max_step`, which `signoff sim ... --at max_step=VALUE` overrides. settling and detect_typ are built with 10 ns. The others keep 20 ns. Their figures are ratios of mixer averages or peak-to-peak values, in which the bias largely cancels, and they moved by less than a hundredth of their margins. `make timestep` runs each bench at typ with its step as built and halved and records both figures in doc/runs/timestep.log. A figure must move by less than a tenth of its margin to the limit when the step is halved.

detect_typ used to run 250 us from the operating point. It now runs the chain for 4 us to predict the output from the mixer average and starts the lowpass there, with both summing nodes held at the output common mode as in the settling bench. The pins started within 0.8% FS of the prediction with the first ota_lp and within 4.2% FS with the resized one, and after 100 us (six time constants at typ) they are read against the mixer average of the same four LO cycles, by which time a 4.2% start error has decayed below 0.01%.

## Figures at typ

Schematic with the cells before merge commit c4baf4a, from `signoff sim signoff/noaquad.toml BENCH --corner typ --at max_step=VALUE`.

| bench | 20 ns | 10 ns | 5 ns |
|---|---|---|---|
| detect_typ, pin_error_pct (% FS) | 0.230 | 0.069 | 0.019 |
| settling, error_pct (%) | 0.340 | 0.097 | 0.030 |

On the present tree (schematic cells with the extracted mixer, R1 split), `make timestep` gave the table below. Every figure holds its tenth of the margin.

| bench | step as built (ns) | built | halved | move | tenth of margin |
|---|---|---|---|---|---|
| linearity (% FS) | 20 | 0.0074 | 0.0087 | 0.0014 | 0.099 |
| detect (% FS) | 20 | 0.0125 | 0.0116 | 0.0009 | 0.099 |
| detect_typ (% FS) | 10 | 0.0753 | 0.0291 | 0.046 | 0.093 |
| settling (%) | 10 | 0.0904 | 0.0320 | 0.058 | 0.091 |
| ripple (mV p-p) | 20 | 0.725 | 0.732 | 0.008 | 0.43 |
| offset, low side (mV) | 20 | -1.131 | -1.130 | 0.001 | 0.19 |
| offset, high side (mV) | 20 | 1.074 | 1.073 | 0.001 | 0.19 |

At 10 ns the settling bench takes 340 to 400 s of CPU time at each corner and detect_typ about 120 s at typ, so every run stays under 7 minutes.
