# Noise at the comparator input

The noise bench (bench/noise.sp) times the nine pulses of the channel bench with Gaussian samples of 1 ns in series with the comparator's positive input, at the level that .noise gives at the comparator input at the run's corner. The row function_noise counts the pulse errors, and the row noise_level holds the rms that FRAC − DEL reached at rest at or above that level.

## The old bench

The old bench put 71 µV of 1 ns samples on VBL through its 50 Ω source and took them to give 53 µV at FRAC − DEL. Two things kept it far below that.

- trrandom's type 1 is uniform, so the samples spanned ±71 µV and had 41.0 µV rms (a check deck of 20 µs gave 41.0 µV for type 1 and 69.9 µV for type 2, the Gaussian).
- VBL drives the arming pair's gates, whose capacitance filters the samples before they reach the divider.

FRAC − DEL then carried 17.1 µV rms at rest at tt (0.15 to 0.6 µs of `signoff sim signoff/cfd.toml noise --corner tt -j 1` on 28cdec5, extracted channel), against the 39.0 µV that the jitter bench gives. ZC stayed high over the whole rest window of that run.

## The bench

python3 -m cfdmeas.noise channel writes the bench's level, build/bench/noise_channel.spice, from spice/cfd_channel.spice (make netlists). It leaves the logic out and brings the code nets out as ports, as the model bench does, and brings out the comparator's positive input ZIN apart from FRAC. The deck places two sources between FRAC and ZIN, a DC shift and the noise.

- The channel starts from its operating point with code 32, WADJ high, RND low and TEST low, where ARM holds the latch clear. The search finds code 32 on the nominal chip at every corner (the old noise bench at tt, `signoff sim signoff/cfd.toml channel --corner ss_cold,ff_hot -j 2` on 1aa5b43), so it added nothing here. d_cosim's outputs are 0 at an operating point, so with the logic in place the DAC sat at code 0 and the centring below ran into its end.
- A bisection of 14 operating points on the shift, after one at each end of its ±250 µV range, centres the last resistor-loaded stage, and .noise integrates its output from 10 kHz to 10 GHz, as the jitter bench does. A stage with no balance in that range stops the run.
- The jitter bench refers that output to FRAC − DEL by the ratio of the slopes of FRAC − DEL and of the stage at its 5 mV crossing. bench/noise_levels.spice holds that ratio for each corner, written by `make noise-levels` from the jitter bench's runs. The deck prints the product as noise_target_uv.
- FRAC's own impedance takes part of each fast step of a series source. An AC analysis gives the transfer from the source to ZIN − DEL, weighted by the sinc² spectrum of samples held 1 ns, and the source is set 10 % above the target over that transfer. The 10 % keeps the rms of the bench's 230 ns of noisy baseline above the target.
- The samples start at 0.1 µs. The baseline before them gives the quiet supply current, and 0.12 to 0.35 µs the noisy one. The first pulse comes at 0.35 µs, since no DAC kick has to settle.

The deck's own .noise output matches the jitter bench's within 0.1 % at every corner (81.44 against 81.48 mV at tt, 56.80 against 56.84 mV at ss_cold, 73.63 against 73.57 mV at ff_hot), so only the ratio is copied. `make noise-levels` must be run again when a circuit of the chain changes.

## Results

From `signoff sim signoff/cfd.toml noise --corner tt -j 1` and `--corner ss_cold,ff_hot -j 2` on c87e709, and the same figures from `signoff sim signoff/cfd.toml noise --corner tt,ss_cold,ff_hot -j 2` on 0e3fd05, extracted channel:

| Corner | Target | Achieved at rest | Ratio | Series transfer | Pulse errors |
|---|---|---|---|---|---|
| tt | 39.00 µV | 42.28 µV | 1.084 | 0.797 | 0 |
| ss_cold | 31.55 µV | 33.78 µV | 1.071 | 0.819 | 0 |
| ff_hot | 46.37 µV | 50.30 µV | 1.085 | 0.779 | 0 |

function_noise holds at every corner at the chip's own noise. The balance of the nominal chip sits 26.6, 26.7 and 27.7 µV from zero at tt, ss_cold and ff_hot, the walk adjustment's step and the chain's own offset, so the noise crosses it often and ZC toggles at rest (ZCC chatter note). The latch needs ZC, ZCD and ARM_D together, and ARM stays low at rest, so no toggle reaches OUT.

## The arming comparator

The old samples on VBL also reached the arming pair, while the new source acts on the zero-crossing comparator alone, so the arming comparator now runs noiseless. Its own noise is small against its hysteresis. In copies of the bench's run decks at tt and ss_cold with a source in series with the arming input, centred by bisection at 1.51 and 1.55 mV below VBL at the pins, .noise at the last arming gain stage over the DC gain there (131 and 134) gives 23.6 and 24.1 µV at the pins, about a thirteenth of the 0.3 mV of hysteresis that the pins see. At ff_hot the regeneration of the hysteresis made that gain meaningless (8120), so no figure was read there.

## What did not work

- **Slopes on the whole channel.** The jitter bench's slope ratio, read in the deck on a 5 mV pulse, gave 0.75 mV/ns at FRAC − DEL with the stage off balance and 0.34 mV/ns with it centred, against 0.25 mV/ns in the jitter bench, and so targets of 121 and 56 µV at tt. On the whole channel the edges of ZC, ARM, the delay and the latch ring through the crossing by some 50 to 100 µV, which the jitter bench's smaller circuit does not carry. The ratio is therefore copied from the jitter bench.
- **The DC gain.** Referring the output noise by the chain's gain at the operating point (2368 at tt, from two points 1 µV apart) gave 34.4 µV, 12 % below the jitter bench's 39.0 µV, whose slope ratio is 2088.
- **.noise with .save.** A deck whose .save lines name node voltages stops .noise with "no data saved". A `save onoise_spectrum onoise_total` before the analysis and `delete all` after it mend it.
- **Comparisons in let.** `let side = v(a) > v(b)` gave the value of v(a), not 0 or 1, so the first bisection never moved. `pos(v(a) - v(b))` gives the side.

## CPU time

User CPU time of one run at tt (`time signoff sim ... --corner tt -j 1`, alone on this machine): the old deck of 28cdec5 took 57.9 s and the new one 56.3 s on c87e709 in runs a few minutes apart, and 51.7 s against 52.2 s on aa059df in two runs back to back, the old deck through a scratch configuration. The new bench therefore costs what the old one did, within the spread of the measurement. The operating points, .noise and the AC analysis take about 4 s. The bench CPU time note gives 115 s for the old bench on a machine about twice as slow, so these figures compare only with each other.
