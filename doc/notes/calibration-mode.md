# Calibration mode on the channel

A code fused at 27 °C and 1.8 V carries the comparator's drift to every other temperature, and a fused chip keeps the walk window only within about half a sigma of its drift and search noise (walk window note). In the calibration mode the system raises KEEP and then TEST at the temperature and supply at which it takes data, and the code that the search finds stays on the DAC when TEST falls. The logic is in the calibration logic note. This note covers the channel.

## Benches

- keep: the whole channel in one analysis at the corner's temperature and supply, so that the logic keeps its state from the search to the sweep. KEEP rises at 10 ns, TEST at 0.2 µs, and TRIM is held at code 0. After TEST falls at 4.1 µs, CODE takes the kept code. Nine pulses follow from 4.6 µs, 100 ns apart, and then the baseline is ramped against the signal pin, as in the trim bench, for the residual. The run prints the code that the tester read from SDO, the code on the DAC at the end (kept_code), their difference, and the channel and ramp figures. The sweep takes the channel bench's 100 ps step from 5 ns before to 50 ns after each pulse (bench/windows.control). Elsewhere, the search and the ramp included, ngspice's truncation error sets the step. On the nominal chip at tt that ramp reads −0.016027 mV, against −0.016028 mV from the trim bench's ramp at a 1 ns step.
- keep_pulse: the nominal chip at each corner, searched twice with KEEP high and TRIM at 0. The first search runs on a quiet input. The second has a 50 mV pulse at 380 ns, whose effect on ZC falls on the single sample of bit 5. TEST stays high until 5 µs, so the restarted search also completes. The row keep_pulse_code holds the kept code of the pulsed search equal to the quiet one's.

The rows keep_kept, keep_function, keep_walk, keep_arm_lead and keep_residual hold the keep bench at ss_cold and ff_hot. At tt the search already runs at 27 °C and 1.8 V, which is the fused case. CI runs them on 10 seeds, not 20. The keep bench takes about 37 s of CPU time a run, so 20 seeds would add 24 minutes. With the drawn cells' configurations, that would take CI past its 150 minutes. The 20-seed run below was made outside CI.

## Figures

`signoff sim signoff/cfd.toml keep --corner ss_cold,ff_hot --samples 20` on the design of 19eee73 with the keep benches added:

| Row | Limit | ss_cold | ff_hot |
|---|---|---|---|
| kept code less the code shifted out | 0 | 0 on every seed | 0 on every seed |
| pulse errors | 0 | 0 | 0 |
| walk, worst seed | ±300 ps | 244 ps (seed 20) | 253 ps (seed 17) |
| arming lead at 5 mV, worst seed | ≥ 0.3 ns | 9.45 ns (seed 3) | 2.01 ns (seed 3) |
| residual at the corner | ±0.15 mV | −0.068 to +0.056 mV | −0.074 to +0.049 mV |

Seed 13 at ff_hot, which walks 399 ps with the code fused at 27 °C, walks 59 ps with the code kept from a search at ff_hot. Its residual there is −0.043 mV, where the fused code keeps +0.100 mV. The residual of a kept code is rounding, step error and search noise, with no drift, so every seed lies well inside the walk window.

`signoff sim signoff/cfd.toml keep_pulse --corner tt,ss_cold,ff_hot` keeps code 32 after the pulsed search at every corner, the quiet search's code. ARM reaches 1.71 to 1.89 V on the pulse. With the logic's ARM input tied to VSS in the channel level (the planted fault tests/faults/arm_restart_open.patch), the pulsed search keeps code 31 at each corner. The pulse turns bit 5 to 0, the search climbs back to 31, and the error goes into the kept code.

