# Merged fingers

Magic extracts every drawn finger as a device of its own, and a channel run on those netlists takes many times longer than on the schematic. layout/merge_parallel.py therefore turns each set of parallel fingers of cfd_zcc_pre, cfd_arm_pre and cfd_trimdac into one instance before the channel benches simulate it, and keeps every extracted capacitor. Fingers are parallel when they share model, w, l, gate, body and the pair of drain and source nets in either order.

The merged device keeps one finger's w and l and counts its fingers with `mult` and `m`, as xschem writes the schematic's multiples. Its ad, as, pd and ps are each node's own junction area and perimeter over the fingers, divided by their number, so every node keeps the junctions it had. A shorted dummy splits its junctions evenly between its two ends.

## What moved the DAC step

The first script summed W into one device with nf fingers. Under signoff's `ngbehavior=hsa` such a device is binned on W/nf, so at tt it matched the separate fingers (bench/finger_check.sp, DAC layout note). The kit's pfet_01v8 also adds the corner's threshold shift through its instance parameter delvto, and scales it with the instance's own w and l:

delvto = sw_vth0 · (0.0230 · 8/l + 0.977) · (0.028 · 7/w + 0.972) · (0.0005 · 56/(w·l) + 0.9995)

sw_vth0 is 0 at tt, −0.01 V at ss and +0.01 V at ff. A unit of w = 1.585 µm gets 1.096 of it from the width term, and the 32 units of bit 5 summed to w = 50.72 µm get 1.004. The merged bit 5 therefore took about 1 mV less of the corner's shift, which at 0.5 µA is about 1 % of its current, with opposite signs at ss and ff and nothing at tt. That is the move the old merge gave the DAC step. The same term moved the 126 tail fingers of cfd_zcc_pre (w = 4 µm, summed to 504 µm) and, much less, the lvt pairs, whose width term is 0.008 · 7/w.

The other suspects were checked on the extracted netlists of the three cells:

- No set of parallel fingers mixes widths or lengths, so no merged device was binned on a mean width. The new key holds w, so such fingers would stay apart.
- Every dummy has its gate on VDD or on TAIL, so none joined a unit.
- The key joined only fingers on one pair of nets.
- Magic writes about half of the fingers of each group the other way round, and the old script added every finger's ad and pd to the merged device's drain, whichever node that finger's drain was. That moved junction capacitance between the drain and the source of every pair and every DAC group. At tt, where only the junctions differ, the old merge moved the step by about one part in a million, so this is not what moved the step. It is mended too.

Each mend has a case in tests/test_merge_parallel.py that fails on the old script.

## Merged against unmerged

The figures below come from the nominal chip (`--samples 0`) at commit b18d35d. "Merged" is signoff/cfd.toml as committed. "Unmerged" is a scratch copy under build/ whose three [[cell]] entries point `extracted` at Magic's own netlists (build/extracted/CELL.spice). "Old merge" is another scratch copy pointing at netlists made by the script of 149da7c.

| Figure | Corner | Merged | Unmerged | Old merge |
|---|---|---|---|---|
| step at 27 °C and 1.8 V | tt | 0.125712 mV | 0.125712 mV | 0.125712 mV |
| | ss_cold | 0.122453 mV | 0.122453 mV | 0.123047 mV |
| | ff_hot | 0.130863 mV | 0.130863 mV | 0.130224 mV |
| step at the corner | ss_cold | 0.125794 mV | 0.125794 mV | 0.126384 mV |
| | ff_hot | 0.132525 mV | 0.132525 mV | 0.131868 mV |
| step_drift_pct | ss_cold | +2.7288 % | +2.7288 % | +2.7119 % |
| | ff_hot | +1.2701 % | +1.2701 % | +1.2624 % |
| offset, rising ramp | tt | +7.4457 µV | +7.4457 µV | +7.4373 µV |
| | ss_cold | +10.5441 µV | +10.5441 µV | +7.4292 µV |
| | ff_hot | +3.0521 µV | +3.0521 µV | +5.7088 µV |
| offset, falling ramp | tt | −11.4020 µV | −11.4020 µV | −11.3931 µV |
| | ss_cold | −12.3590 µV | −12.3590 µV | −14.0656 µV |
| | ff_hot | −12.9190 µV | −12.9190 µV | −10.6371 µV |
| offset, mean | tt | −1.9781 µV | −1.9781 µV | −1.9779 µV |
| | ss_cold | −0.9075 µV | −0.9075 µV | −3.3182 µV |
| | ff_hot | −4.9335 µV | −4.9335 µV | −2.4642 µV |

The merged and the unmerged netlists agree to every printed digit. The step's figures agree to ten digits, and the offsets to 0.00001 µV. The old merge moved the step at 27 °C by +0.49 % at ss_cold and −0.49 % at ff_hot, and the nominal chip's offset by up to 2.5 µV.

On pre_offset's 30 seeds at tt (signoff/cfd_zcc_pre.toml, which simulates Magic's own netlist, against a scratch copy whose [[cell]] entry points `extracted` at the merged one):

| Figure | Merged | Unmerged |
|---|---|---|
| first-stage offset, σ | 0.470 mV | 0.426 mV |
| least and greatest | −1.035, +0.802 mV | −0.727, +0.832 mV |

The unmerged netlist draws a threshold for every finger and the merged one a threshold for every device, so the seeds are other chips and only the spreads compare. On 30 seeds a sigma is known to about 13 %, and the two are 10 % apart. The old merge gave the merged figures exactly, because at tt it draws the same thresholds.

The arming preamplifier's own bench (signoff/cfd_arm_pre.toml, arm_pre, nominal chip) gives the same threshold and release for both netlists at ss_cold and ff_hot to five digits. At tt the threshold is 2.4226 mV merged against 2.4208 mV unmerged, within the bench's 10 µV of ramp per time step of 2 ns, and the release is 1.8613 mV for both.

## Runs

- `signoff sim signoff/cfd.toml step --corner tt,ss_cold,ff_hot --samples 0 -j 2` and the same for offset, and both with the scratch configurations build/scratch/cfd_unmerged.toml and build/scratch/cfd_nf.toml.
- `signoff sim signoff/cfd_zcc_pre.toml pre_offset --corner tt --samples 30 -j 2`, and the same with build/scratch/zcc_pre_merged.toml.
- `signoff sim signoff/cfd_arm_pre.toml arm_pre --corner tt,ss_cold,ff_hot --samples 0 -j 2`, and with `-D netlist=build/extracted/cfd_arm_pre.spice` for Magic's own netlist.

The step bench took 236 s of user CPU time for its three corners on the merged netlists and 2974 s on the unmerged ones.

## The offset row with the DAC extracted

The offset row reads σ 0.52 mV on its 30 seeds in the clean-clone run of ccf8180, against 0.73 mV with the DAC from its schematic in the run of 8b80585. The DAC's merged netlist holds its devices in another order than its schematic, and mismatch is drawn in netlist order, so the row's 30 seeds are other chips. On 100 seeds at tt the two give the same spread (`signoff sim signoff/cfd.toml offset --corner tt --samples 100 -j 4` at ccf8180, and the same with a scratch copy without the DAC's [[cell]] entry):

| DAC in the channel | σ, seeds 1 to 30 | σ, 100 seeds | Mean, 100 seeds |
|---|---|---|---|
| merged extraction | 0.52 mV | 0.66 mV | +0.066 mV |
| schematic | 0.73 mV | 0.70 mV | −0.083 mV |

The two 100-seed figures are 5 % apart, within the 7 % to which a sigma is known on 100 seeds, and the first 30 seeds of the extracted channel draw low.
