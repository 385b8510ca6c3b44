# Divider impedance and the ladder

The divider impedance trades pin signal against noise and the fraction that a fixed baseline sees. We ran the jitter bench with the divider units scaled and the ladder's section resistors lengthened to bring the crossing back, at tt and ff_hot. The crossing here is that of FRAC - DEL after the 5 mV pulse starts, measured in the same run, and pin_fraction is the deepest IN - VBL over the 5 mV step.

| Divider in all | Ladder section L | tt jitter | ff_hot jitter | tt crossing | pin fraction |
|---|---|---|---|---|---|
| 200 Ω | 2.6 µm | 212 ps | 266 ps | 2.97 ns | 0.60 |
| 200 Ω | 3.0 µm | 200 ps | 249 ps | 3.27 ns | 0.60 |
| 300 Ω | 3.3 µm | 206 ps | 257 ps | 3.21 ns | 0.65 |
| 400 Ω | 3.2 µm | 219 ps | 279 ps | 2.96 ns | 0.69 |
| 400 Ω | 3.5 µm | 211 ps | 266 ps | 3.16 ns | 0.69 |
| 400 Ω | 4.3 µm | 192 ps | 242 ps | 3.67 ns | 0.69 |
| 600 Ω | 4.4 µm | 208 ps | 260 ps | 3.47 ns | 0.74 |

At an equal crossing 200 Ω gives the lowest jitter at ff_hot, the worst corner, and 400 Ω costs about 5 %. A later crossing lowers the jitter at every impedance, because the lobe grows, but the delay would then leave the 2.4 ns that the specification asks for. We kept the 200 Ω divider and the ladder as they were, which crossed at 3.17 ns at tt in the channel bench on the schematic. The extracted ladder carries about 9 % more capacitance at each node (part of it metal over the MIM bottom plates, which Magic's extraction counts), and the arming pair of the real-chip redesign loads IN with about 10 pF, so the crossing has moved to 3.95 ns at tt, 4.49 ns at ss_cold and 3.49 ns at ff_hot in the signoff run named in the README. The ladder has not been retuned to these loads yet. The arming comparator carries the pin fraction of 0.60 in its own budget.

The sweep was run on the schematic with the constant-gm first-stage tail, from copies of the jitter deck of `signoff sim signoff/cfd.toml jitter` at tt and ff_hot with the cell netlists edited, and the crossing measured in the same runs. None of the variants was committed.
