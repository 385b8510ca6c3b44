# Stage gains over the corners

The five cfd_gain stages take their tail current from VBG, a constant-gm reference of their own in cfd_bias. Its diode MG1 and the two degenerated units MG2A and MG2B are pfet_01v8_lvt devices of the gain pair's type and length (W=7 L=0.35), and RG is res_high_po of the loads' width. The loop holds gm·RG of its units nearly constant, and the pair runs at a fixed ratio of the units' current density, so each stage's gm follows 1/RG and its gain follows the ratio of its 3.6 kΩ loads to RG. K = 2 keeps gm·RG close to the same value from weak to moderate inversion, which a larger K does not (with L = 0.5 µm, K = 4 moved the gain at ff_hot by a further −1.6 %).

Constant gm alone does not hold the gain, because the pair's output resistance sits in parallel with the loads. The current that holds gm at ff_hot is 1.6 times that at tt, so the drop across the loads rises from 0.38 to 0.54 V, and at L = 0.35 µm with the bodies on the tail the pair kept only 0.29 V across it. That took 16 % of the gain at ff_hot, and 24 % in the first cfd_gain stage. The pair's bodies therefore go to VDD. The body effect raises VSG, and so the pair's VSD, by about 0.12 V, and the output resistance at ff_hot stays at 1.7 times the load. The pair runs at 0.88 of the units' density, which tilts the gain a little towards ff_hot and balances it against ss_cold.

| Part | Value | Reason |
|---|---|---|
| pair | pfet_01v8_lvt W=100 L=0.35 nf=4, bodies on VDD | fast stage, gate a small part of the first-stage node |
| tail | 25 units pfet_01v8 W=4 L=1 on VBG, 213 µA at tt | 131 µA at ss_cold, 343 µA at ff_hot |
| loads | res_high_po W=4 L=43.1, 3.6 kΩ | gain near 3.5 |
| loop units | MG1, MG2A, MG2B, pfet_01v8_lvt W=7 L=0.35 | K = 2, bodies on their sources |
| RG | res_high_po W=4 L=145, 11.9 kΩ | 8.9 µA a branch at tt |
| NMOS side | MNG1 to MNG3, nfet_01v8 W=8 L=4, two units each | as the VBQ loop |
| VBG diode | MPG, one pfet_01v8 W=4 L=1 unit | the 125 tail units add about 4 pF of gate to VBG |
| start-up | MSG1 to MSG3, as MS1 to MS3 | own row startup_gain |

The loop draws about 27 µA. The gain stages draw 213 µA each at tt against 270 µA from VBP before, so the supply current falls from 4.30 to 4.04 mA.

## Gains at the corners

Gain of each stage at 100 kHz around the balanced chain, nominal chip, and its deviation from the value at tt. Stage 1 is cfd_zcc_pre, stages 2 to 6 are the cfd_gain stages (stages 4 to 6 read as stage 3 within 0.03 %).

| Stage | before, tt | ss_cold | ff_hot | after, tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|
| 1 | 4.531 | 4.437 (−2.1 %) | 4.242 (−6.4 %) | 4.531 | 4.438 (−2.1 %) | 4.243 (−6.4 %) |
| 2 | 3.445 | 3.990 (+15.8 %) | 2.799 (−18.8 %) | 3.510 | 3.357 (−4.4 %) | 3.366 (−4.1 %) |
| 3 to 6 | 3.501 | 4.110 (+17.4 %) | 2.586 (−26.1 %) | 3.460 | 3.312 (−4.3 %) | 3.333 (−3.7 %) |

The flat VBP current held gm nearly constant while the loads followed the resistor corner (±14 %), and the pair's output resistance fell to 1.3 times the load at ff_hot. That is why the gains spread by far more than the 6 % a stage that the residual drift note estimated from the temperature alone.

| Output common mode | before, ss_cold | tt | ff_hot | after, ss_cold | tt | ff_hot |
|---|---|---|---|---|---|---|
| stage 1 | 0.356 V | 0.451 V | 0.567 V | 0.356 V | 0.451 V | 0.567 V |
| stages 2 to 6 | 0.452 V | 0.487 V | 0.524 V | 0.263 V | 0.383 V | 0.545 V |

The first cfd_gain pair keeps 0.43 V across it at ff_hot (vdsat 0.16 V) and its tail 0.91 V (vdsat 0.31 V). The stages' common mode must stay below the first stage's output at ff_hot: with W=50 L=0.55 it reached 0.657 V there and stage 2 lost 11 % of its gain. At ss_cold the d2s sees 0.263 V, just above the 0.25 V its mirror was sized for.

The −3 dB bandwidth of a cfd_gain stage, loaded by the next, is 433, 394 and 463 MHz at tt, ss_cold and ff_hot (367, 352 and 401 MHz before). The architecture asks for 1 GHz, which this current does not reach: the stage's gain-bandwidth is 1.5 GHz at tt. With the bodies on VDD the next pair's gate takes 84 fF at tt against 119 fF before, so the first-stage pole read by the bench rises from 382 to 399 MHz at tt (467 to 482 MHz at ff_hot). The first stage would need about 35 fF more from each output to VSS to return to its old pole.

## What the first stage needs

The first stage's gain at ff_hot is 6.4 % below tt with its devices unchanged, so the row gain_flat stays in signoff/pending. Its gm·R holds within 1 % from tt to ff_hot through the VBQ loop, but its pair keeps only 0.36 V across it there and its output resistance falls from 3.7 to 2.6 times the loads. A longer pair (L = 0.7 µm gives about 1.3 times the output resistance at that current and voltage) or loads with a smaller drop would hold it. A larger VBQ current at ff_hot would also raise the gain, but it lowers the DAC step by the same fraction (step drift note), so VBQ was left as it is.

## Dispersion

Flat gains do not by themselves remove the dispersion. The walk follows the stages' gain-bandwidth more than the flatness of their gain. Every long-channel pair that held the gain through its output resistance made the stages slower, and the walk on the nominal chip rose:

| Design | tt | ss_cold | ff_hot | stage bandwidth, tt | walk, tt / ss_cold / ff_hot |
|---|---|---|---|---|---|
| before: W/L 100/0.35, VBP | 3.501 | +17.4 % | −26.1 % | 367 MHz | 96 / 30 / 138 ps |
| VBG, W/L 70/0.55, RG L=115 (commit 297f72b) | 3.325 | −3.8 % | −4.5 % | 250 MHz | 213 / 269 / 169 ps |
| VBG, W/L 70/0.55, loads 3.0 kΩ, RG L=95 | 3.240 | −3.1 % | −6.0 % | 285 MHz | 213 ps at tt |
| VBG, W/L 50/0.55, RG L=110 | 3.262 | −1.7 % | −11.2 % | 305 MHz | 203 ps at tt |
| VBG, W/L 100/0.35, bodies on the tail, RG L=130 | 3.268 | −2.3 % | −23.9 % | 365 MHz | |
| VBG, W/L 100/0.35, bodies on VDD, RG L=145 (this design) | 3.460 | −4.4 % | −4.1 % | 433 MHz | 91 / 128 / 89 ps |

The deviation columns give the worst cfd_gain stage. The old chain walked least at ss_cold, where its gain was 17 % high, and most at ff_hot, where it was 26 % low. With flat gains the walk is 91 and 89 ps at tt and ff_hot, and ss_cold, now without its excess gain, walks 128 ps. The arming lead at ff_hot falls from 2.02 to 1.77 ns, because the chain is faster.

## Seeds

`signoff sim signoff/cfd.toml seeds --corner ff_hot --samples 20 -j 2` on this design gives no pulse error, a walk of 32 to 361 ps with 3 of 20 seeds over 300 ps (6 of 20 and up to 541 ps before), and a lobe of at least 2.74 ns. The arming lead falls below 0.3 ns on 2 seeds (−0.64 ns on seed 9, 0.10 ns on seed 11), against at least 1.43 ns before. On seed 9 ARM_D rises 2.4 ns later than on seed 1 at 5 mV, so it is a high-threshold chip of the kind R34 describes, which the new draw reaches and the old 20 seeds did not. The faster chain moves ZCD 0.25 ns earlier on every chip (the nominal lead at ff_hot falls from 2.02 to 1.77 ns), and seed 11 would pass without that. The fixed delay would have to grow by about 0.25 ns at ff_hot to give the lead back.

The same bench on 20 seeds at ss_cold gives a walk of 51 to 345 ps with 1 seed over 300 ps (at most 219 ps before) and a lead of at least 5.72 ns, and at tt a walk of 16 to 247 ps (239 ps before) and a lead of at least 2.36 ns. No seed has a pulse error, and the lobe is at least 3.55 ns at both. The walk on the seeds therefore moves from ff_hot towards ss_cold, as on the nominal chip.

## Trim drift

A chip is trimmed at 27 °C and 1.8 V on its own process, so its drift follows the gain change from there to the corner's temperature and supply, not the change from tt. The gains bench at 27 °C and 1.8 V with the ss and ff models and the corner's resistors gives:

| Stage | before, ss at 27 °C to ss_cold | ff at 27 °C to ff_hot | after, ss at 27 °C to ss_cold | ff at 27 °C to ff_hot |
|---|---|---|---|---|
| 1 | 4.557 to 4.437 (−2.6 %) | 4.440 to 4.242 (−4.5 %) | 4.558 to 4.438 (−2.6 %) | 4.440 to 4.243 (−4.4 %) |
| 2 | 3.685 to 3.990 (+8.3 %) | 3.094 to 2.799 (−9.5 %) | 3.491 to 3.357 (−3.8 %) | 3.436 to 3.366 (−2.0 %) |
| 3 to 6 | 3.732 to 4.110 (+10.1 %) | 3.158 to 2.586 (−18.1 %) | 3.437 to 3.312 (−3.6 %) | 3.397 to 3.333 (−1.9 %) |

At tt the gain of a cfd_gain stage moves by +3.1 % at −20 °C, −2.5 % at 85 °C, −3.8 % at 1.71 V and +3.6 % at 1.89 V, one factor at a time. The supply term is most likely the drain-induced threshold shift of the loop's MG2 units, whose VSD follows VDD while MG1 keeps its own VSG, together with the tails' channel-length modulation, but the two were not separated. It cancels part of the temperature term at both corners. Removing it alone would leave about +3 % at ss_cold and −2.5 % at ff_hot.

We ran the trim bench on 10 seeds at each corner for this design and, in a scratch copy of the tree with the circuits of commit 98bfa73, for the design before (`signoff sim signoff/cfd.toml trim --corner CORNER --samples 10 -j 2`). Scratch copies of the ss_cold and ff_hot runs then read each seed's residual with the same code at 27 °C and 1.8 V (the same netlist and seed, with the corner's temperature and supply in the control block replaced), and the drift is the residual at the corner minus that reading. The new loop adds devices to cfd_bias, which is drawn first, so seed N is a different chip in the two designs, and only the statistics compare.

| Design | residual, tt | ss_cold | ff_hot | drift to ss_cold | drift to ff_hot |
|---|---|---|---|---|---|
| before, 10 seeds | −0.035 to +0.052 mV | −0.079 to +0.077 mV | −0.091 to +0.053 mV | σ 0.015 mV, −0.030 to +0.019 | σ 0.052 mV, −0.104 to +0.048 |
| after, 10 seeds | −0.032 to +0.050 mV | −0.065 to +0.044 mV | −0.077 to +0.070 mV | σ 0.021 mV, −0.021 to +0.054 | σ 0.038 mV, −0.060 to +0.070 |

The drift to ff_hot falls by about a quarter and loses its mean of −0.026 mV. The drift to ss_cold does not fall. Before, the first stage lost 2.6 % there and the later stages gained 8 to 10 %, so the third stage's offset reached the input with 5 % less weight. Now both lose about 3 %, and it reaches the input with 7 % more. On 10 seeds these changes are barely resolved (a sigma from 10 seeds carries about 23 % of its own). The largest terms left are the first stage's, its I/gm terms and its −2.6 and −4.4 %, which every later offset still sees, and the step's coefficient times the correction.

## Runs

Every figure of this design comes from `signoff sim signoff/cfd.toml BENCH --corner tt,ss_cold,ff_hot -j 2` on commit 34ce875 and the schematic of every block but the drawn ones.

| Bench | tt | ss_cold | ff_hot | before |
|---|---|---|---|---|
| gains, gain_dev_pct | 0.0 % | −4.4 % | −6.4 % (stage 1; cfd_gain −4.1 %) | +17.4 / −26.1 % |
| channel, walk | 91 ps | 128 ps | 89 ps | 96 / 30 / 138 ps |
| channel, pulse errors | 0 | 0 | 0 | 0 |
| channel, arm_lead_ns | 4.26 | 7.39 | 1.77 | 4.50 / 7.45 / 2.02 |
| jitter | 161 ps | 123 ps | 190 ps | 155 / 126 / 193 ps |
| supply | 4.04 mA | | | 4.30 mA |
| startup, settle_gain_us, 100 ns ramp | 0.36 µs | 0.51 µs | 0.27 µs | |
| offset, 30 seeds | σ 0.668 mV | | | σ 0.84 mV |
| model, error_ps and model_arm_lead_ns | 36.9 ps, 4.37 ns | | | 40.9 ps |
| pre_offset (signoff/cfd_zcc_pre.toml), 30 seeds | σ 0.660 mV | | | σ 0.70 mV |

The 10 µs ramp settles at once at every corner. A scratch copy of the tt run at the 100 ns ramp without MSG1 took 2.43 µs to come within 2 %, so the row startup_gain catches a loop without its start-up branch. The offset seeds are different chips from those of the figure before, for the reason above. The column before comes from the README, and the gains before from the bench on commit 98bfa73.
