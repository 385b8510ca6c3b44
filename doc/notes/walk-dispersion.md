# Amplitude-dependent comparator delay

With a 150 MHz first stage, four cfd_gain stages of W=300 L=0.5 (gain 2.9 each) and the first d2s, the channel met the walk row at tt by luck. In a development deck of the shaper and comparator alone, with the search emulated by a baseline shift that balances the chain, the ZC delay fell by 0.55 ns from 5 mV to 500 mV at tt and by 0.48 ns at ff_hot. A stage-by-stage run that timed each output at its own balance value put most of it in the d2s (0.87 ns at 5 mV against 0.44 ns at 500 mV at ff_hot) and the rest in the saturating gain stages.

## Fix

- The d2s became small and fast (pair W=20 L=0.35, lvt mirror W=6 L=0.15, a 40 µA common-source stage).
- cfd_gain stages were made small (W=100 L=0.35) with 3.6 kΩ loads, about 3.4 of gain and 400 MHz each. The architecture document (lightpulse-cfd architecture, section Blocks) asks for 150 µm² in the stage after the preamplifier, for offset. One cell serves every stage, and at 150 µm² every stage was too slow, so we kept 35 µm² and accepted about 0.45 mV of offset from that stage, divided by the preamplifier gain. The offset row takes it.
- A fifth gain stage was added ahead of the d2s. It divides the d2s systematic offset (tens of millivolts at its own input at ff_hot) by its gain, so the stages before it stay centred at balance, and it steepens the ramp that the d2s sees at 5 mV.

With these, the same development deck gave 0.18 ns at tt and 0.39 ns at ff_hot. The channel bench, with the real search, gave a walk of 87, 43 and 94 ps at tt, ss_cold and ff_hot in the signoff run on commit b7e9f8e.

## Time step of the sweep

The sweep of the channel and seeds benches takes at most 100 ps a step. Single OUT edges of a transistor run move by up to 46 ps between 100 ps and 50 ps (model fitting note), so we ran the channel bench once with the sweep at 50 ps, in a copy of the work tree that held the circuits and logic of commit 7cce5d3 (`signoff sim signoff/cfd.toml channel --corner tt,ff_hot`). It gave a walk of 110.9 ps at tt and 141.9 ps at ff_hot, against 109 and 141 ps at 100 ps, because the edges move together. The benches keep 100 ps, which halves the CPU time of every seeds run.
