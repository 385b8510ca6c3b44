Design review
=============

The findings R1 to R10 come from the review of the plan (Design review of the plan, first table), R11 to R20 from the review of the first cut on mismatch seeds (same document, section Review of the first cut), R21 to R31 from the review of the drawn core (same document, section Review of the drawn core), R32 to R36 from the review of the trim span and the arming repairs (same document, section of that name), R37 to R41 from the review of the drawn channel plan (same document, section of that name), R42 to R49 from the review of the drawn leaves on a readout chip, R50 to R54 from the review of the readout-chip plan, R55 to R58 from the review of the channel on shared bonds and R64 from the review of the drawn core macro (same document, sections of those names). S1 to S3 are the three cases of a second reading of the plan, taken in with R11 to R20. Each row gives the fix and the test or run that covers it. The status column gives the state in the signoff run named in the README at the time the row was last closed or updated; R46, R49, R51, R53 and R55 to R58 give the clean-clone run of 93973b8, and R39 and R41 the runs on the core macro named in them, whose figures the clean-clone run of a17f6c4 repeats.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 28 18 13

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
     - Status
   * - R1
     - pfet_01v8 pairs at a 0.6 V input need a VSG of 1.19 V at ss_cold, which puts the tail above a 1.71 V supply
     - serious
     - every pair is pfet_01v8_lvt, sized by its matching constant
     - function and offset rows at ss_cold; vsd_margin_mv from the channel bench
     - closed
   * - R2
     - the ladder's slope at 5 mV is only 0.20 to 0.24 mV/ns, so the original noise budget gives about 450 ps
     - serious
     - noise rebuilt on that slope: low-impedance ladder and divider, a fast fraction, more preamplifier gm and a wider first pole
     - jitter row at every corner, with sigma_uv and slope_mv_ns
     - closed; ff_hot has the least margin, see the jitter note
   * - R3
     - a delay set by the 50 % point crosses at 1.5 to 2.6 ns with a shallow lobe
     - serious
     - the ladder is tuned by its crossing, 3.1 ns at tt
     - crossing_ns at every corner (project row crossing)
     - closed
   * - R4
     - a (2c - 63) DAC has no zero, so a symmetric comparator trims to ±64 µV
     - serious
     - mid-tread DAC with a fixed unit on TRN, code 32 exactly zero
     - walk and residual rows
     - closed
   * - R5
     - the rounding unit pushed the same way as a kept bit, so the search ended one code low
     - serious
     - RND shifts each comparison by half an LSB against the kept-bit direction and is parked outside the search
     - residual row; tests/test_trim_cosim.py with balance points at 20.4 and 20.6 codes; logic bench with balance points 0.05 LSB either side of every half code
     - closed: the logic bench finds the nearest code in all 202 noiseless cases
   * - R6
     - an I/gm threshold drifts with temperature and a small pair spreads it outside 1 to 4 mV
     - serious
     - first cut: a 25:24 finger ratio; now a designed current offset over a constant-gm pair of 7200 µm² a side (arming threshold note)
     - arming row on 20 seeds; project rows threshold_corners and release at every corner
     - closed: 2.46, 2.47 and 2.55 mV at tt, ss_cold and ff_hot without mismatch
   * - R7
     - at ff_hot the crossing moves early while arming does not, so OUT follows ARM_D at 5 mV
     - serious
     - Δ from an R-C of the ladder's own devices, rising edge only; ARM_D 0.3 ns; lower arming threshold
     - arm_lead_ns and delta_ns at every corner (project row arm_lead); walk row at ff_hot
     - closed on the nominal chip; Δ now runs 5.7 to 9.9 ns for the slower arming comparator (delay note), and the lead on seeds is R26
   * - R8
     - a noise re-crossing of ARM on the trailing edge of a 5 mV pulse sets the latch twice
     - serious
     - about 0.5 mV of arming hysteresis
     - noise bench: the channel sweep with seeded trrandom samples on VBL, project row function_noise
     - closed
   * - R9
     - a bias stuck at zero reads as settled, and the supply row reads near 0 mA
     - serious
     - settle time against a forced-start copy, no value outside 20 %; idd_ma only with the bias within 20 %
     - startup and supply rows; planted fault tests/faults/no_startup.patch against the startup row
     - closed
   * - R10
     - a part trimmed at 27 °C drifts, because the DAC step follows I/gm while the offset does not
     - serious
     - the DAC step is to track the offset over temperature
     - the channel and trim benches search at 27 °C and 1.8 V and sweep at the corner; residual_corners and seeds_walk rows
     - see R14

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 28 18 13

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
     - Status
   * - R11
     - a 5 mV step of the source leaves only 3 mV of IN − VBL, because the divider and the 50 Ω pins keep 60 % of it, so thresholds and slopes quoted in pin terms overstate the signal
     - serious
     - the arming threshold is stated and measured in pulse terms; the divider was chosen with the ladder for the lowest jitter at ff_hot (input network note)
     - channel and trim benches print pin_fraction, the jitter bench slope_mv_ns, at every corner
     - closed: pin_fraction 0.57 to 0.59 at 5 mV on the extracted core; jitter met at every corner
   * - R12
     - on mismatch seeds the arming comparator missed the 5 mV pulse, held ARM high after a pulse or idled high, and the arming row passed only because its bench drove IN without the shaper
     - critical
     - arming bench with the shaper on the pins and the threshold in pulse terms; designed offset over a constant-gm pair; release at least 0.5 mV below the baseline
     - arming row in pulse terms; release row on 20 seeds at every corner; seeds_function row
     - closed: threshold 2.39 to 2.41 mV at the corners without mismatch, every seed within 1 to 4 mV, release at least 1.39 mV; the re-arm of one seed at ss_cold is R25
   * - R13
     - trimmed seeds walk up to 436 ps, because a seed's residual moves the 5 mV edge by r/K and a late ARM_D sets the edge, while the walk row ran the nominal chip with code 32
     - serious
     - walk judged on 20 seeds at every corner with the code found at 27 °C; Δ sized for the latest-arming seed
     - seeds_walk and seeds_arm_lead rows
     - closed: with flat gain stages, the walk adjustment and the shaper on its own ground pin every one of the 60 seed runs, with its code found at 27 °C and 1.8 V, meets ±300 ps in the README's run (276 ps at most, seed 12 at ff_hot) and every seed leads by at least 0.3 ns; the margin is the walk window's, and drift stays pending (seeds note; R21)
   * - R14
     - the DAC step came from the flat VBP current while the pair's gm falls as 1/T, so the correction grew by about 19 % at 85 °C, and every bench searched at its own temperature
     - serious
     - first-stage tail on a constant-gm reference of pair fingers (VBQ), DAC on VBP, so the step over gm is a threshold step times a resistor ratio; the code is found at 27 °C and 1.8 V (trim temperature note)
     - trim bench and residual_corners row; channel bench
     - closed: the DAC step over gm moves within +1.8 and −1.3 % from −20 to 85 °C; residual at the corner within ±0.15 mV on every seed
   * - R15
     - a channel run took about 4 minutes, so 20 seeds at three corners would cost about 80 minutes of CI
     - moderate
     - the search runs at a coarse step in one analysis, the sweep at 100 ps in a second, starting from the settled operating point with 0.4 µs of baseline
     - CI time in the README
     - open: a seeds run takes longer than the 1.5 minutes planned, and CI took 24.4 minutes on 8 cores (README)
   * - R16
     - a 1.5 kΩ divider gives back pin signal but lowers the fraction seen against a fixed baseline, so K falls and jitter reaches 340 to 365 ps at ff_hot
     - serious
     - divider impedance swept with the ladder retuned to equal crossings; 200 Ω gives the lowest jitter at ff_hot and was kept (input network note)
     - jitter row at every corner
     - closed: 200 Ω kept, jitter at most 252 ps at ff_hot
   * - R17
     - a residual larger than the 5 mV lobe with the sign that holds ZC high leaves ZC high, and the latch sets on ARM_D with no pulse error
     - serious
     - residual at the corner held well inside the lobe; the trim bench prints lobe_ns, the time ZC is low before the rise that times OUT
     - seeds_lobe row
     - closed: ZC is low at least 1.5 ns before the 5 mV crossing on every seed at every corner
   * - R18
     - load and current-factor mismatch refer to the input as I/gm and drift by about 19 % to 85 °C whatever the DAC does
     - serious
     - first-stage loads at four times the first cut's area; loads at 350 Ω so the first-stage gain holds within 4 % over the corners (residual drift note)
     - residual_corners row; offset drift runs in the residual drift note
     - partly closed: the raw drift from 27 °C to ff_hot is σ 0.045 mV, above the 0.05 mV at three sigma of the plan, and comes mostly from the gain stages behind the first stage (residual drift note); the residual rows are met
   * - R19
     - the search takes one noisy ZC sample per bit, which leaves about 12 % of chips beyond 0.094 mV
     - serious
     - the last bits decided by a majority of several ZC samples, with the MSB trial held from reset: first three samples in bits 1 and 0 (29 cycles), now five in bits 1 and 0 and three in bits 3 and 2 (37 cycles, search noise note)
     - logic bench on 400 seeded chips with 50 µV rms at the comparator model's input; logic_noise row
     - closed: with the code step of 0.125 mV (R23), bits 1 and 0 take a majority of five and bits 3 and 2 of three, 37 cycles; 96.5 % of the chips within 0.094 mV and 0.5 % beyond 0.15 mV (search noise note)
   * - R20
     - a second self-biased loop for the tails can rest at zero current while the startup and supply checks watch only the first
     - serious
     - the constant-gm loop has its own start-up branch, its own start-up row, and its own probe in the supply guard
     - startup_tail row; supply row with both references guarded
     - closed
   * - S1
     - a code fused at 27 °C no longer cancels the offset at 85 °C, because the correction follows I/gm, and the trim and channel benches searched at each corner's own temperature
     - serious
     - as R14
     - trim bench with the search at 27 °C and the residual at the corner; residual_corners row
     - closed, as R14
   * - S2
     - the walk row ran with zero residual, while a real trimmed chip keeps up to half an LSB plus DNL, which moves the 5 mV edge by about 0.35 ns
     - serious
     - walk is judged on 20 mismatch seeds with the code that the search finds at 27 °C, so every seed carries its own residual
     - seeds_walk row at every corner
     - open at ff_hot, as R13 and R21
   * - S3
     - a +2σ arming seed arms 0.9 ns later at the worst corner, so ARM_D times the 5 mV edge
     - serious
     - arming sigma and centre held in pulse terms; Δ sized for the latest-arming seed; the three-input set with a rising-edge Δ already keeps replayed baseline from setting the latch
     - seeds_arm_lead and seeds_walk rows at every corner
     - closed: the lead is at least 0.3 ns on every seed at every corner (R26); the chips at the edges of the arming spread are R34

Review of the drawn core
------------------------

R21 to R26 come from the review of the drawn core (same document, section Review of the drawn core), which ran the seeds rows at every corner and the nominal chip with a residual injected after the search, and R27 to R31 from one more reading of the plan that followed it.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 28 18 13

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
     - Status
   * - R21
     - with the code found at 27 °C, 7 of 20 seeds at ff_hot walk 323 to 485 ps, because the nominal chip stays within ±300 ps at every corner only for a residual between −0.103 and +0.055 mV and the residual at ff_hot spreads with σ 0.069 mV
     - critical
     - walk adjustment centring the rounding interval in normal operation; stage gains flat over the corners; drift budgeted term by term; calibration mode at the operating temperature
     - seeds rows at every corner; dispersion, drift and wadj_step rows; gain_flat row from the gains bench; walk window table of the final design (`make walk-window`)
     - open: flat gains, the walk adjustment and the package's split of the supplies bring every one of the 60 seed runs within ±300 ps in the README's run (seeds note); dispersion (85 ps at ss_cold) and drift (6 of 40 values beyond ±0.035 mV) stay pending after three attempts (seeds, walk dispersion, stage gains, walk window and drift budget notes), so a fused code keeps the walk only within about half a sigma of its drift
   * - R22
     - the shaper's slope at 5 mV stays between 0.20 and 0.29 mV/ns over every network variant retuned to one crossing, so no change of the network wins back the residual
     - serious
     - walk on real chips is won on the residual and the dispersion, and the slope is taken as given
     - jitter bench prints slope_mv_ns at every corner
     - closed: the slope is taken as given; the seeds' walk closed on the residual (flat gains, walk adjustment) with the shaper unchanged
   * - R23
     - the DAC steps 0.094 mV at tt and spans −3.0 to +2.9 mV, against the specification's ±4 mV
     - serious
     - LSB 0.125 mV at tt: every unit of the DAC at W = 1.585 µm, on the same bias and device type, so the step over the first stage's gm keeps its temperature behaviour (trim span note)
     - model bench's fit of the DAC ramps; logic bench and logic_noise row on the new step
     - closed: step 0.1251 mV at tt, span −3.88 to +4.00 mV (trim span note); the search takes majorities of five in bits 1 and 0 and of three in bits 3 and 2, 37 cycles, so that logic_noise holds with the larger step (search noise note)
   * - R24
     - the residual at 27 °C centres at +0.028 mV on 20 seeds: the rising ramp reads 0.009 mV late, and the mean of both directions still centres at +0.019 mV, a bias of the search itself
     - serious
     - both ramp directions averaged in the trim and offset benches (ramp error note); the search's decision points measured on every seed and on the nominal chip with an injected balance (search bias note)
     - trim and offset benches; tests/test_ramp.py with a comparator of known delay on a known ramp in both orders; project row search_bias (R33), in place of residual_mean
     - closed: the mean of both directions agrees within 0.0023 mV with a reading at a tenth of the rate. No bias of the search was found: its decision intervals centre at −0.0002 mV on average and RND shifts by 0.499 of the step, and seeds 21 to 60 give a mean of −0.0019 mV, so the +0.019 mV was the draw of seeds 1 to 20. The row residual_mean, which read −0.0011 mV at tt and missed on about half of the draws of an unbiased search, gave way to search_bias on the nominal chip (R33)
   * - R25
     - seed 17 at ss_cold re-arms about 10 ns after each large pulse and gives 5 pulse errors
     - serious
     - the neutralization capacitors of cfd_arm_gain were 0.22 pF against the pair's 12 fF of gate-drain overlap, which is positive feedback, and the arming chain rang at 72 MHz after large pulses; they are 0.11 pF (re-arm and ringing notes). The shared bias moved by under 2 mV and was ruled out with ideal sources
     - seeds_function on 20 seeds at every corner; a second draw of 20 seeds at ss_cold (re-arm note)
     - closed: no pulse error on 20 seeds at every corner; seed 17 at ss_cold gives one OUT pulse per input pulse
   * - R26
     - at ff_hot the arming threshold spreads with σ 0.46 mV and arming is slowest, so two seeds lead ZCD by only 0.012 and 0.064 ns
     - serious
     - the arming path ends in its own output stage, cfd_arm_d2s, whose mirror no longer sits behind a pair in the linear region; shorter cascode gate resistor; Δ a fifth longer (arming mismatch, arming output stage and delay notes)
     - seeds_arm_lead; arming_corners and arming_sigma rows at every corner; `make arming-seeds` on 60 seeds
     - closed: at least 0.3 ns of lead on every seed at every corner in the README's run (least 1.87 ns, at ff_hot). Sigma 0.305, 0.315 and 0.344 mV at tt, ss_cold and ff_hot on the row's 20 seeds there, and 0.319, 0.324 and 0.366 mV on 60 seeds (`make arming-edges` on 61340c9), within the 0.4 mV budget (arming mismatch note)
   * - R27
     - a window budget of rounding and drift alone leaves a seed at the DAC's worst step with +0.035 mV of drift outside a 0.2 mV window, and a seed rounding by −0.0625 mV past two thirds of the shallowest lobe
     - serious
     - every residual term takes its share of the window, with the lobe as its negative bound; the adjustment is chosen from the window of the final design
     - walk window table of the final design; seeds_lobe; drift budget
     - closed for the method: the walk window note budgets rounding, step error, search noise, bench error and drift against the window measured on the final design, with the lobe as its lower edge; the drift does not fit a fused code (drift row pending)
   * - R28
     - a residual injected by a step of the VBL source also moves IN − VBL by 4/3 of it and the arming point by about 0.3 ns
     - serious
     - the residual is injected through the DAC's own units (code step, RND half step, walk-adjustment unit)
     - walk window table of the final design (`make walk-window`, bench/walk.sp)
     - closed: code steps on the fused code, the RND half step and the walk-adjustment unit, driven by the bench's own sources, move only the balance; the edges agree within 0.003 mV with the VBL-step table
   * - R29
     - the I/gm terms drift by about 19 % from 27 to 85 °C whatever the DAC does, so a load term of 0.15 mV sigma alone drifts with σ 0.029 mV
     - serious
     - drift budgeted as the root sum of squares of every term, devices sized from it
     - drift row on 20 seeds at ss_cold and ff_hot; `make drift-budget` (each matched device of the chain moved alone, drift budget note)
     - open: the budget is the root sum of squares of each device's share, σ 0.026 and 0.024 mV at ss_cold and ff_hot against 0.024 and 0.023 mV on the seeds; its largest terms are the step's change times the correction and the first stage's loads, so the drift row stays pending
   * - R30
     - a first-stage gain of 8 with its pole near 400 MHz needs about 2.1 mA, which puts the supply near 5.1 mA
     - serious
     - the first stage's gain rises only as far as its pole and the jitter at ff_hot allow; later offsets weigh less by area and flat gains
     - jitter row at ff_hot; supply row
     - closed: the first stage's gain rose only from 4.53 to 4.71, through the output resistance of an L = 0.7 µm pair at 6 % more tail current, with its pole kept at 399 MHz (first-stage gain note); the later offsets weigh less through flat gains (stage gains note), and the supply is 4.10 mA
   * - R31
     - a kept code cleared by TEST low leaves a calibrated chip untrimmed, an exempt kept register is read unreset at power-up with KEEP high, and TEST falling mid-search keeps half a code
     - serious
     - a valid flag that KEEP low and a starting search clear and only a completed search sets; CODE takes the kept code only while KEEP and the flag are high
     - logic bench cases of the calibration mode; Icarus reset test with KEEP
     - closed: cfd_trim has KEEP, a kept register and its valid flag, cleared from the first search edge after the release and set only by the decision of bit 0; the logic bench's keep cases and the reset test with KEEP pass, and the keep bench holds 20 seeds at ss_cold and ff_hot with the kept code (calibration logic and calibration mode notes)

Review of the trim span and the arming repairs
----------------------------------------------

R32 to R36 come from the review of the trim span and the arming repairs (same document, section Review of the trim span and the arming repairs), which ran a clean clone's CI and seeds on a draw of its own and read the design against the next steps of the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 28 18 13

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
     - Status
   * - R32
     - the DAC step moves −2.5 % from 1.8 to 1.89 V and +1.7 to 2 % at −20 °C, so a three-sigma correction of 20 codes drifts by about 0.065 mV at ff_hot and 0.1 mV at ss_cold
     - serious
     - the step within ±1 % of its 27 °C, 1.8 V value at ss_cold and ff_hot; the step's coefficient times the correction as a term of the drift budget
     - step_corners row from the step bench, which reads the nominal chip's step at 27 °C and 1.8 V and at the corner in one deck
     - open: +2.73 % at ss_cold and +1.27 % at ff_hot in the README's run; the supply term comes from the constant-gm loop's L = 0.5 µm units and goes with longer units, but the threshold-step reference keeps a temperature term that changes sign between ss and ff; step_corners pending after three recorded attempts (step drift note)
   * - R33
     - residual_mean holds the mean of 20 residuals within ±0.005 mV, whose sigma is 0.008 mV for an unbiased search, so it flips whenever a netlist change redraws the mismatch
     - serious
     - the search's bias judged on the nominal chip from the centre of its decision interval, read on static balances both ways; residual_mean removed
     - search_bias row from the interval bench (search bias note); wadj_step row from the wadj bench; residual rows read in normal operation with the adjustment
     - closed: search bias +0.0109 µV in the README's run; the walk adjustment is −0.0127 mV at tt against the −0.0125 mV that the walk window note chooses (walk adjustment note)
   * - R34
     - a chip at ff_hot whose arming threshold is high but inside 1 to 4 mV arms a 5 mV pulse late (lead −0.84 ns and walk 850 ps at 3.61 mV), and at ss_cold a chip at 3.84 mV misses it because ARM_D falls as ZCD rises
     - serious
     - lead and release held with the threshold at the centre ± 3σ of the 60-seed spread at every corner
     - arm_edge bench (the channel deck with a source in series with the arming input, bench/arm_edges.spice from `make arming-edges` on 60 seeds) and the arming bench with the same source, at both edges at every corner: arm_edge_threshold, arm_edge_release, arm_edge_function, arm_edge_lead, arm_edge_armd and arm_edge_walk rows; `make arming-sweep` for the table of the arming edges note
     - closed: an arming hold in cfd_latch keeps ARM_D and the set's ARM a hold time past ARM's fall, and Δ is set by ff_hot alone (R1 L = 50 µm); at the high edge the lead is 4.14, 7.94 and 0.32 ns at tt, ss_cold and ff_hot in the README's run with the package on the supply pins (0.46 ns at ff_hot on the ideal supply), and on the ideal supply the 5 mV pulse was timed with 0.3 ns of lead up to 3.80, 3.81 and 3.46 mV (`make arming-sweep` on d99d140, arming edges note; planted fault arm_hold_short)
   * - R35
     - in calibration mode a photomultiplier pulse during the search reaches the comparator almost whole, and bits 5 and 4 take one sample each, so it keeps an error of 2 to 4 mV with the valid flag set
     - serious
     - ARM rising while TEST is high restarts the search and clears the valid flag
     - logic bench cases with an ARM pulse in each bit's sampling window; channel case with a pulse during the search
     - closed: every ARM edge toggles a flop that CLK samples, and a change restarts the search from its MSB trial; the twelve ARM cases of the logic bench and the keep_pulse row pass, and the planted faults arm_restart_removed and arm_restart_open are caught (calibration logic and calibration mode notes)
   * - R36
     - the stage after the first at four times today's area adds about 0.6 pF to the first stage's 1.08 pF node and takes its pole from 420 to about 270 MHz
     - serious
     - the first stage's node capacitance budgeted with the next stage's gate; that stage grows only as far as the budget allows
     - jitter row at ff_hot; supply row; gains bench (gain1 to gain6, bw1_mhz) at each corner
     - closed: the stage after the first keeps W/L = 100/0.35 with its bodies on VDD, whose gate takes 84 fF of the first stage's node against 119 fF before, so the pole rose from 382 to 399 MHz at tt and the first stage's own capacitors to VSS could shrink when its pair grew (first-stage gain note); the drift was won by flat gains (stage gains note)

Review of the drawn channel plan
--------------------------------

R37 to R41 come from the review of the drawn channel plan (same document, section Review of the drawn channel plan), which ran a clean clone's CI on another machine, read the merge script and the worst seed's record, and read the plan to draw every remaining leaf and then the analog core as one macro.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 28 18 13

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
     - Status
   * - R37
     - CI's CPU time is at its budget (142 min on one machine, 211 min on another), and the drawn leaves' own rows and their extractions would add to the channel runs
     - serious
     - every drawn cell's own row is one run at tt, the arming cells' rows read 20 seeds of the short arming bench, and the saving that pays for each new configuration is found before the cells are drawn
     - the CPU time of the final clean-clone run, with the price of each configuration in the bench CPU time note
     - closed: the bench CPU time note prices the eight configurations and the extraction at about 17 min and makes five cuts worth about 11 min before the cells joined the channel (the step and first-stage offset sweeps in 1 mV steps, the offset bench's 5 ns step, the model bench's settling at the truncation error's step, the fixed delay's fault on the walk row), each shown to move no figure beyond its resolution on the same chips; the final clean-clone run named in the README gives the CPU time
   * - R38
     - the ladder's capacitors returned to VSS and the divider to VBL, so a bounce of the shaper's ground landed on DEL alone, and every bench tied VSS to node 0, so no run could show it
     - serious
     - every bench that holds the channel or its comparator feeds each supply pin through 1 nH and 0.2 Ω from the board (bench/package.spice); the ladder, the divider and the arming preamplifier return to SGND, a pin of their own, and every other block to VSS
     - walk, dispersion and the seeds rows at every corner with the package; the split table of the real supply note; planted fault shaper_ground_joined, caught by the walk row on the schematics; on the extracted channel only the dispersion row reads it, and the fault stands in signoff/pending with that row
     - closed: with the package on every bench the nominal chip walked 28.5, 84.8 and 33.9 ps at tt, ss_cold and ff_hot in the clean-clone run of 84914c4 (45.7, 86.0 and 42.9 ps on the extracted channel in the README's run), against 44.4, 93.0 and 47.3 ps on the ideal supply and 552, 434 and 562 ps with every block on VSS; the walk of every split tried is in the real supply note's table, and the planted fault shaper_ground_joined failed the walk row on the schematics; on the extracted channel it walks 71, 103 and 58 ps and stands in signoff/pending beside the dispersion row (real supply note)
   * - R39
     - the arming lead at the high edge at ff_hot keeps 0.43 ns against 0.3 ns, and the macro's ARM wire would be seen only by the macro's own row
     - serious
     - once the macro is clean, signoff/cfd.toml lists cfd_core with its layout in place of its leaves; the arming output stage is placed next to the latch
     - arm_edge_lead and the seeds rows on the macro's extraction
     - closed: signoff/cfd.toml lists cfd_core with its layout and the macro's netlist, so the arming-edge, seeds, keep and flavour-step rows read the drawn wires; the arming output stage stands above the latch, 48 µm of ARM away, but ARM's leg to the preamplifier's hysteresis input makes its wire 50 fF against the 40 fF estimate, and the lead at the high edge at ff_hot is 0.372 ns on the macro against 0.435 ns on the leaves (a scratch run without ARM's wire read 0.680 ns), and the least seed's lead at ff_hot 0.371 ns, both against 0.3 ns (core layout note)
   * - R40
     - the merged DAC extraction moved the step against the unmerged one, and no row sees placement, since the merge keeps only device sums and the kit's mismatch knows no position
     - serious
     - every merged cell compared with its unmerged extraction on the step and offset benches; a test reads each drawn cell's layout and checks that the devices of every matched group share their centroid
     - the merged-against-unmerged comparison in the merged fingers note and the extracted channel note; tests/test_matching.py on every drawn cell
     - closed: the move of the step came from the merge's summed W and is mended (F7); with all eleven merged cells, the step bench at ss_cold and ff_hot and the offset bench of the nominal chip at three corners read the same to every printed digit on the merged and on Magic's own netlists; layout/matching.py reads each drawn cell's GDS with KLayout and finds every matched group's centroid from its gates, resistor bodies or MIM plates, tests/test_matching.py holds every group of the nine drawn cells that have one within its layout note's tolerance and fails each group with one device moved by one of its finger pitches; one group misses and is listed: the offset sinks of cfd_arm_pre sit 0.40 µm from the mirror's centroid
   * - R41
     - FRAC (3 pF from about 40 Ω) and DEL (2 pF at the end of the ladder from 330 Ω or more) recover from equal coupling at different rates, so coupling from a switching net before the crossing shows as walk
     - serious
     - FRAC and DEL run between quiet shields from the shaper to the first stage; each switching net's coupling to FRAC, DEL and the first stage's outputs read from the macro's extraction and budgeted at 0.05 fF or less
     - the coupling table of the macro note; the walk rows on the macro's extraction with the package model
     - closed: FRAC and DEL run from the shaper to the first stage between VBL and SGND tracks under the shaper's ground strap, and no switching net or switching strap runs over, under or beside them, the first stage's outputs or the DAC's outputs; in the macro's flat extraction the drawn wires add at most 0.027 fF of coupling from any switching net to those nets (TEST to DEL), while the test switches' own layout couples TEST to FRAC and DEL by 0.22 fF and the DAC's own layout each code bit to its output trn by 0.35 fF, inside the leaves and held still while the channel times pulses; the nominal chip walks 46.3, 98.0 and 61.1 ps at tt, ss_cold and ff_hot on the macro with the package on every pin, against 41.0, 103.1 and 59.0 ps on the leaves (core layout and core netlist notes)

Review of the drawn leaves on a readout chip
--------------------------------------------

R42 to R49 come from the review of the drawn leaves on a readout chip (same document, section of that name), which ran a clean clone's CI on another machine, ran seeds of its own draw on the extracted channel with the package, read the worst seed's waveforms, probed four channels on shared bonds and read the leaves' netlists, benches and notes.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 28 18 13

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
     - Status
   * - R42
     - VBP's current was the threshold step between nfet_01v8 and nfet_01v8_lvt over R1, about 90 mV, and the kit's statistics give each flavour a global shift of its own (σ 6 mV for each nfet flavour, 9 mV for pfet_01v8, 23 mV for pfet_01v8_lvt) that no corner shows; at ff_hot an nfet_01v8_lvt shift of −18 mV took the arming threshold to 3.47 mV with 0.68 ns of lead, −25.5 mV missed the 5 mV pulse, and ±3σ of the step moved the code step by about ±28 %
     - serious
     - each flavour's global shift is a bench parameter; the project's rows hold the arming threshold, release and lead, the code step and span, the stage gains, the pulse count and the walk with each step at ±3σ at every corner; the arming edges take their sigma from mismatch and the step together; VBP comes from a reference free of any step between flavours
     - bench/flavour.spice in every bench that holds the circuit; the project's flavour rows at flavour cases 1 to 4 on the arming, step, gains and held-code channel benches at every corner (process spread note); the bandgap cell of the flat reference note on its own configuration and on the channel at commit 01e3d81
     - closed for the nfet step: VBP and VBT come from the bandgap core, and in the README's run every flavour row is met but the stage gains (the code step 0.1228 to 0.1330 mV, the arming threshold 1.25 to 2.73 mV, lead at least 2.73 ns, walk at most 103 ps, no pulse error). The pfet step takes a stage's gain 10.1 % below tt at ss_cold and 23.3 % at ff_hot, which three attempts on the schematics took to −8.5 % at best at the cost of the walk at tt (lvt headroom note), and it sets the arming edges' flavour term at ff_hot (0.79 mV low edge); flavour_gain and arming_edges_flavour stand in signoff/pending
   * - R43
     - bench/noise.sp put 71 µV on VBL through its 50 Ω source, but the arming pair's gates on VBL filter the samples, so FRAC − DEL carried 16.7, 17.9 and 15.3 µV rms at rest at tt, ss_cold and ff_hot against 39, 32 and 46 µV from .noise, and function_noise held a chip at about 0.4 of its own noise
     - serious
     - the noise acts at FRAC − DEL at the .noise level of each corner, which the bench reads from its own .noise analysis and prints with the rms that it achieved
     - the noise bench with its own .noise level and the achieved rms (noise levels note); rows function_noise and noise_level at every corner
     - closed: the bench drives FRAC − DEL with 42.3, 33.8 and 50.3 µV rms at rest against .noise levels of 39.0, 31.5 and 46.4 µV at tt, ss_cold and ff_hot, and gives no pulse error at any corner; ZC toggles at rest 73, 33 and 98 times a microsecond for 42, 22 and 64 µA (ZCC baseline chatter note). The arming comparator's own noise, about 24 µV at its pins against its 0.3 mV hysteresis, is not injected
   * - R44
     - VBL returns the divider's lower unit and drives the arming pair's other gate, so two channels on one baseline source give the quiet one −46 mV of FRAC − DEL and +59 mV of IN − VBL for the length of the other's 500 mV pulse, and its 5 mV pulse is lost; the datasheet says nothing of VBL
     - serious
     - one baseline source a channel, its impedance in the datasheet with the input capacitance of IN and VBL
     - the array bench with a baseline source a channel; the datasheet's input table
     - closed: every channel has its own baseline source in the array bench and the datasheet. Two channels on one 50 Ω source lose every 5 mV pulse that meets a 500 mV pulse on the other at every corner (VBL at 0.521 to 0.526 V, FRAC − DEL −45.4 to −46.0 mV), and the datasheet holds the resistance common to two channels' sources below 3 mΩ, 1 mΩ in a group of four (baseline source note). bench/inputs.sp gives IN's and VBL's capacitance and resistance at the baseline and at both pulse extremes for the datasheet's input table
   * - R45
     - IN and VBL reach the arming gates and the shaper's diffusions with no pad or ESD in any bench, and no document says that the core has none; the kit's analog pad netlist gives its diodes in units that its diode model does not take
     - moderate
     - the datasheet says that the core has no protection and names the pad meant for IN and VBL; the channel benches carry its capacitance once it is known from the pad's layout
     - the datasheet's input table; the channel rows with the pad's capacitance
     - closed as far as the datasheet goes: it says that the core has no protection, names sky130_ef_io__analog_esd_pad for IN and VBL and gives about 1.2 pF estimated from the pad's drawn diodes (baseline source note). The channel benches do not carry that capacitance yet, which stands in signoff/pending (pad_capacitance)
   * - R46
     - on the review's own seed draw the extracted channel with the code found at 27 °C and 1.8 V walks 384 ps (ff_hot) and 305 ps (ss_cold), 2 of 60 over 300 ps, because rounding and the fused code's drift fill the walk window
     - serious
     - a fine calibration that keeps a seventh, half-LSB bit from the search's last RND decision for systems that calibrate at their temperature; fused chips keep the drift row
     - the review's seeds; calibration-mode rows with the seventh bit
     - open: the seventh bit is not built. On the threshold-step channel the trim bench with another draw (``--seed 2``) walked past 300 ps on 3 of 40 fused chips, and its drift at ss_cold followed the code through the first stage's supply term, which the old reference's rising step partly cancelled (drift budget note). With the bandgap core and the VBQ loop's longer units the committed draw walked at most 271 ps (263.6 ps on the split supplies with the pads in the README's run), the drift is within ±0.0354 mV with σ 0.018 mV at ss_cold, and another draw walks past 300 ps on 1 of 40 fused chips (311 ps at ff_hot). A fused chip at the extremes still keeps only about 0.015 mV beyond its rounding, so the drift row stays in signoff/pending
   * - R47
     - four nominal channels on one VDD and one VSS bond move a 5 mV edge by up to 17, 134 and 218 ps at tt, ss_cold and ff_hot when the three neighbours take 500 mV pulses 1 ns before to 2 ns after it
     - serious
     - the supplies split by what switches across channels, damped local decoupling, and a crosstalk row on four channels that share each bond
     - the array bench's crosstalk row at every corner; the shaper-ground fault aimed at it
     - closed: the supplies are split into a quiet and a switching pair, each shared by four channels on the array bench, with the d2s output inverters, the delay, the latch and the logic on the switching pair, the delay's capacitor plate on VDD and two damped cfd_decap cells on each pair. The victim's shift is 13.0, 10.7 and 18.7 ps at tt, ss_cold and ff_hot on the CI bench in the README's run (five offsets between two references, the pads at IN and VBL) and at most 13.7, 9.9 and 21.8 ps on the 25-offset scan, against 87.7, 156.6 and 250.5 ps with one bond pair for everything (supply split note). The shaper ground fault moves it by 769 ps at ff_hot and is caught by crosstalk_ff_hot
   * - R48
     - one channel's own VDD − VSS rings ±15 mV at about 1 GHz after each of its edges, ±40 mV with three neighbours, with the cells' 2.3 pF of well and wiring capacitance as the only decoupling
     - serious
     - damped decoupling on the chip, sized with the array bench
     - the array bench's supply record; the walk rows
     - closed: two cfd_decap cells on each pair, 82 pF behind 4.7 Ω, a Q near 1 against one channel's bonds and near 1.6 against four channels' shared bonds (decoupling note). One cell a pair left 34.4 ps at ff_hot on the array bench, two cells 22.8 ps. The damped supply also takes about 29 % of the time points out of a channel sweep (bench CPU time note)
   * - R49
     - pyproject.toml pinned no package, and the same commit's model bench read 68.2 ps on one machine and 68.6 ps on another, every other figure equal
     - minor
     - numpy, scipy, matplotlib and pytest pinned in pyproject.toml to the versions that CI installs
     - two clean-clone runs give the same values.csv
     - closed: the clean-clone runs of fe8c82d and e994ae3 on one machine give the same values.csv for every configuration, 1157 values; 1368d11 gives the model 68.2435 ps on that machine too, against 68.6 ps on the slower machine, and whether that step came from the packages or the hardware was not found

Review of the readout-chip plan
-------------------------------

R50 to R54 come from one more reading of the plan's section The channel on a readout chip (same document, section Review of the readout-chip plan), checked against the files.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 28 18 13

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
     - Status
   * - R50
     - CI's CPU time is at 147.4 of 150 min on the slower machine, and the plan adds the array bench, its planted fault, the flavour-step rows (each separate step parameter multiplies its rows) and the macro's wires in every channel run, about 240 min in all
     - serious
     - every new bench priced at the slower machine's rate before it joins, and paid for by cheaper runs, never by fewer rows
     - the final clean-clone run's CPU time, with each bench priced in the bench CPU time note
     - open: the flavour rows and the noise bench are priced and paid for (process spread and bench CPU time notes). The array bench is priced in the bench CPU time note, but the clean-clone run of 7016c0a took 110.5 min of user CPU time on a machine where 1368d11 took 98.6 min, about 165 min at the slower machine's rate, over the 150 min: the split supplies add about a fifth of the time points to every channel run, and the cuts (the decoupling cells' units merged into one device, three offsets and one reference window in the array bench, the sweeps' fine step from 1 ns before each pulse) did not pay for that and the four channels
   * - R51
     - a row that the supply split breaks could have gone to signoff/pending, while a row once met fails CI when missed; two splits with more pins moved the nominal walk by 13 to 41 ps because bias lines crossed between domains
     - serious
     - each candidate split is held first to the single channel's met rows, then ranked by crosstalk; a bias crosses into the switching domain as a current into a local diode
     - the seeds rows on the chosen split
     - closed: the bias lines stay on the quiet pair, and the only signals that cross into the switching pair are logic swings (the d2s stages' Z into their output inverters, ZC, ARM, the code). On the chosen split every row of signoff/cfd.toml met before is met, the trim bench's seeds walking at most 230.5, 263.6 and 253.1 ps at tt, ss_cold and ff_hot in the README's run, with the pads at IN and VBL (supply split note). The first split, the same with one decoupling cell a pair and the inverters' move were each held to the trim bench's seeds at ss_cold and ff_hot and met every row, and the chosen split to every row at every corner
   * - R52
     - VBP was the design's only flat reference, and a one-flavour loop or a constant-gm copy in its place goes as 1/(µCox·R²), about +30 % of code step from 27 to 85 °C, while an offset made as a ratio of the pair's bias moves with n·UT; four things hang on the VBP loop's start-up
     - serious
     - the DAC's unit, the walk adjustment's and the arming offset from a flat voltage across a res_high_po matched to the constant-gm loop's resistor, from a bandgap core on the kit's vertical PNP; the tails on a loop of one flavour; each new loop with its start-up branch, forced start, row and planted fault
     - the bandgap cell's own configuration (start-up at both ramps, DRC, LVS, LEF), its start-up bench with a forced copy and the rewritten no_startup fault, and its channel rows, at commit 01e3d81
     - closed: the bandgap core (VBE/R2 + UT ln 8/R1 over res_high_po of RQ's width) sets the DAC's unit, the walk adjustment's and the arming offset, and VBT from the same core the arming gain and d2s tails, with its start-up branch, forced start, rows startup and startup_vbt and the rewritten no_startup fault. It took three attempts (flat reference note): the VBQ loop's units at L = 2 µm took the first stage's supply term out, and the step moves +0.16 % at ss_cold and +0.27 % at ff_hot, so step_corners is met. The tails are on the core's own mirror rather than a loop of one flavour, because the constant-gm loop's current moves −35 % and +50 % over the corners
   * - R53
     - a 30 ps crosstalk row had no budget, though the shift lands on the 5 mV edge and adds to the walk, is about 8 µV of balance, below the 100 ps step's reading, and was read against reference windows whose breakpoints differ from the aggressors'
     - serious
     - a crosstalk budget (the worst seed's walk plus the worst shift within 300 ps at each corner), the crossing read with a fine step, reference windows with the neighbours' sources at zero amplitude
     - the array bench's readings and its row
     - closed: the Budgets' crosstalk line holds the worst seed's walk plus the worst shift within 300 ps, which gives 244.2, 274.3 and 274.9 ps at tt, ss_cold and ff_hot in the README's run. Every window carries every offset's breakpoints, and a reference window carries the neighbours' source at zero amplitude; two such references agreed within 2.2 ps on the chosen split, and within 5.6 ps on the CI bench in the README's run. The step is 100 ps about the victim's crossing, decision and OUT edge, and a 50 ps step moved single offsets by up to 9 ps at ff_hot for 2.3 times the CPU time, so the row's figures carry about ±9 ps (supply split note)
   * - R54
     - the macro's drafted abutment joined every channel's straps along a row, while the bonding rule gives each supply pair to four channels, and a shared SGND strap would move a 5 mV edge by hundreds of picoseconds
     - serious
     - the macro's straps stop short of the abutting edges; SGND and VBL never reach an abutting edge
     - the macro's LEF; the array bench on the macro's extraction
     - open, for the work that draws the analog core as one macro

Review of the channel on shared bonds
-------------------------------------

R55 to R58 come from the review of the channel on shared bonds (same document, section of that name), which ran a clean clone of e9b5b40, an array probe at eight offsets that CI does not run and one operating point of the extracted bias cell.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 28 18 13

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
     - Status
   * - R55
     - the crosstalk rows read three offsets, all 4 to 2 ns ahead of the victim, with one reference window after them, while the paths found before the split peaked at +1 to +4 ns; a change that moves the peak is seen only by ``make array-scan``, which CI does not run, and the supply split note still described two references
     - moderate
     - the scan over 25 offsets from −25 to +8 ns; CI's offsets the scan's worst at each corner and the next at ff_hot (−6, −5, −3 and −2 ns) and +4 ns, after the victim's pulse start, where the delay's plate on VSS peaks; a reference window before the offsets and one after them, the row against their mean and their difference printed; the planted fault delay_plate_vss
     - the crosstalk rows and crosstalk_tt; the fault; the scan's record in the supply split note
     - closed: with the pads at IN and VBL the scan's worst shifts are 13.7, 9.9 and 21.8 ps at tt, ss_cold and ff_hot, and CI's seven windows read 13.0, 10.7 and 18.7 ps, the references within 5.6 ps of each other, in the README's run. With the delay's plate back on VSS the CI offsets read 58.6, 42.7 and 48.2 ps, and the scan 57.4, 39.3 and 60.0 ps at its worst offsets (+4, +4 and −1 ns); the fault's row crosstalk_tt catches it at tt (supply split note)
   * - R56
     - the bandgap core's MNB, its drain on PG under the pfet diode MPB, leaves triode only with 5 mV to spare at ss_cold and 1.71 V in flavour case 3, and is in triode at 1.69 V; the pair's own offset grows and the unit current falls, and four channels on shared bonds take several millivolts from the die's supply
     - serious
     - the core's headroom restored at the cold low-supply corner in every flavour case, with a row on the unit current at 1.67 V against 1.71 V at ss_cold, and the bench printing each core device's VDS − VDSsat
     - the bias_line bench and row; the seeds rows on the redrawn cell
     - open: bias_line reads −6.25 % at ss_cold in case 3 (MNB at −23 mV of VDS beyond VDSsat at 1.67 V) and stands in signoff/pending after three attempts (bias headroom note). The first, the pfet mirror at W/L = 50 and the pair at W = 320 µm, met it (−0.57 to −0.82 %, cfd_bias SIGNOFF PASS), but it moved each chip's code step with the core's mismatch, and seed 17 at ff_hot, its code found at 27 °C and 1.8 V and taken to the edge of its rounding, walked 353.9 ps, so seeds_walk failed; the pfet mirror alone left −1.19 % and took seed 11 at ff_hot to 324.4 ps, and the same area in short devices −3.68 %. The fix waits for a fused code's margin that holds on any draw (R46)
   * - R57
     - the decoupling note's table gave 82 pF behind 4.7 Ω for each cfd_decap cell, which is a pair's two cells in parallel; with four channels on a pair's bonds the cells make a Q near 1.6, and no supply record showed whether the pairs ring
     - minor
     - the table corrected; the array bench prints the largest departure of VDDA − VSSA and VDDD − VSSD from rest, over the windows with the neighbours' pulses and over the reference windows
     - the array bench's supply figures
     - closed: each cell is 41 pF behind 9.3 Ω, two a pair (decoupling note). With the neighbours pulsing VDDD − VSSD departs by at most 6.8, 5.8 and 7.7 mV and VDDA − VSSA by at most 1.9, 1.8 and 1.7 mV at tt, ss_cold and ff_hot, against 2.4, 1.9 and 2.5 mV and 0.25 mV with the victim alone, in the README's run
   * - R58
     - CI's CPU time: the clean-clone run of e9b5b40 took 225.9 min of user CPU time on the review's machine, where the developers' machine had taken 110.5 min for the nearly equal 7016c0a; a 2-core machine of that speed could need about 115 of CI's 120 min before the macro's wires and the model's corner rows add theirs, the trim bench's 60 runs about 84 min of it and the keep bench's 20 about 34
     - serious
     - the budget counted at the rate of the slowest machine measured; the saving from time points and runs that no figure needs, never from fewer seeds, corners, offsets or rows
     - the clean-clone run's CPU time in the bench CPU time note
     - open: three cuts in time points that no figure reads, each compared on the same chips (bench CPU time note): ngspice's default trtol outside the sweeps' fine windows and in the search and ramps, each later window's fine step ending 2 ns after its OUT rise, and a 200 ps step in the fine windows, which reads the walk within 3.1 ps of a 20 ps step. The trim runs' time points fell 30 %, with the same code on all 60 seed runs and the walk within 6.2 ps. On this machine, alone, a clean clone of e9b5b40 took 69.1 min and one of 93973b8, the README's run, 62.2 min, about 203 min at the slowest machine's rate against 150 min, since the pads and the array bench's new windows took back part of it; ci_cpu_time stays in signoff/pending. With the core drawn as one macro, the clean-clone run of a17f6c4 took 113.4 min here, about 371 min at that rate, on a machine that ran unchanged benches 1.4 to 1.8 times slower than in 93973b8's run; one channel deck alone costs about a fifth more on the macro's netlist. With the block benches on the macro's wires and the model bench at every corner, the clean-clone run of fa2d3a3 took 139.0 min here, about 454 min at that rate (bench CPU time note).

Review of the drawn core macro
------------------------------

R64 comes from the review of the drawn core macro (same document, section of that name), which ran a clean clone of 20b2813, the fixed delay's extraction alone with a dip on its supply, and one nominal channel at ff_hot with the logic as the kit's cells and CLK running. The same review's R59 to R63 and R65 are not in this table yet.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 28 18 13

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
     - Status
   * - R64
     - CLK reached the 33 flops of cfd_trim directly, with TEST only their asynchronous reset, and the datasheet did not say that CLK must stop outside test mode, while the calibration mode needs it in the system; every bench held the logic as d_cosim behind ideal bridges and stopped CLK after the search, so the clock tree never loaded VDDD or VSSD; the logic's grid was fed from the delay's VDDD strap and the latch's VSSD strap; the fixed delay moved ZCD by about 4.5 ps a millivolt of a dip of its supply at its trip
     - serious
     - every flop but the ARM catcher's toggle clocked through the kit's sky130_fd_sc_hd__dlclkp_1 with TEST as its enable, kept through the flow; the logic's four met5 stripes run on to the channel's east edge as straps of its own; the channel macro simulated from its own extraction with the logic as its kit cells; a bench and a row on the delay's supply push
     - flow_clock_gate (ungated flops counted in the final netlist); idle_current of signoff/cfd_logic.toml with the planted fault clock_gate_bypassed; function_channel, walk_channel and code_channel of signoff/cfd_channel.toml; ``make channel-layout`` and ``make channel-clock``; delay_push of signoff/cfd_delay.toml
     - open in part: the gate is in the final netlist with no flop outside it (flow_clock_gate 0), the flow meets both slack rows with 0.52 and 0.15 ns, and with TEST low and CLK at 10 MHz the routed logic draws 0.15, 0.23 and 0.24 µA at tt, ss_cold and ff_hot, against 18.5, 17.4 and 21.4 µA with the gate bypassed, which idle_current catches at ff_hot (calibration logic note). The logic's stripes run to the channel's east edge (channel floor plan note). The channel's extraction with the gated logic as transistors finds code 32 and walks 44.8, 94.3 and 59.2 ps with no pulse error at tt, ss_cold and ff_hot (make channel-layout on de7625c), and with CLK running VDDD − VSSD departs 5.86 mV against 26.0 mV ungated and the arming lead at the high edge is 0.331 ns; the clock record's reading scatters by tens of picoseconds with CLK at zero amplitude, so its 5 ps goal is not resolved. The delay's push row stands in signoff/pending: the channel's delay reads 57.2, 13.0 and 53.8 ps, and a comparator trip that met it drawn (5.4, 7.9 and 5.4 ps) took the array bench to 38.9 ps at ff_hot on its redrawn macro (delay window note)

Faults found while building
---------------------------

F1 to F7 are faults that the work on the arming edges, the calibration mode and the drawn cells found in its own runs, and F8 and F9 cases that runs outside CI found at conditions the specification does not name. Each row gives the fix and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 28 18 13

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
     - Status
   * - F1
     - with Δ longer alone, a chip three sigma high at ss_cold lost its 5 mV pulse: ARM, which the latch's set takes with ARM_D, fell before ZCD rose
     - serious
     - an arming hold in cfd_latch, so the set and the reset follow ARM held for a hold time after its fall
     - arm_edge_function and arm_edge_armd rows; planted fault arm_hold_short
     - closed (arming edges note)
   * - F2
     - the valid flag of the kept code was cleared only from the second search edge, so a TEST pulse that ended between the two left the old code valid after a sample had been taken
     - serious
     - the flag cleared from the first edge after the synchroniser's release
     - logic bench case keep_short_tests
     - closed (calibration logic note)
   * - F3
     - an ARM restart returned to the reset state, whose MSB trial is sampled one period after it is set, against two for every other sample
     - minor
     - the restart enters the MSB trial at phase 0
     - logic bench ARM cases
     - closed (calibration logic note)
   * - F4
     - the planted fault trim_rounding_reset applied with fuzz to the restart branch alone once that branch repeated the reset values, so it changed nothing while ARM was low
     - serious
     - the patch made again on the current cfd_trim, zeroing RND in both branches
     - faults check of signoff/cfd.toml (116 failures of the logic bench under the patch)
     - closed (calibration logic note)
   * - F5
     - in the first drawing of cfd_arm_pre every track crossed the whole cell, the hysteresis switches overlapped, and ARM chattered with the release at the threshold
     - serious
     - each track cut to its own span
     - release and arm_edge_release rows on the extracted stage
     - closed (arming layout note)
   * - F6
     - the extracted cfd_arm_pre cut the lead at ff_hot on the high arming edge to 0.29 ns
     - serious
     - metal1 on 10 % of each pair drain strip, OUTP and OUTN apart with VSS between them
     - arm_edge_lead row on the extracted stage
     - closed: 0.43 ns (arming layout note)
   * - F7
     - a device that layout/merge_parallel.py merges from many fingers drew about 30 % less current than its separate units in a standalone check of the trim DAC's units
     - serious
     - the merged device keeps one finger's w and l and counts its fingers with m, since the kit scales the corner shift of the threshold with the instance's w and a summed W moved a unit's current by about 1 % at ss and ff. Each node keeps its own junctions. The 30 % came from a deck without signoff's ngbehavior=hsa, where a summed device is binned on its whole W (17 % less in bench/finger_check.sp at tt)
     - bench/finger_check.sp through signoff sim at every corner; cases in tests/test_merge_parallel.py that fail on the old script; step and offset benches at tt, ss_cold and ff_hot on the nominal chip and pre_offset on 30 seeds at tt, merged against Magic's own netlists of cfd_zcc_pre, cfd_arm_pre and cfd_trimdac, at b18d35d
     - closed: the merged and the unmerged netlists give the same step and offset to every printed digit, and the channel benches simulate the merged DAC extraction (merged fingers and DAC layout notes)
   * - F8
     - at the kit's fs corner (fast nfet, slow pfet) at 85 °C, at 1.71 V and at 1.89 V, both 5 mV pulses of the channel sweep give no OUT pulse, because the arming preamplifier's cascodes leave saturation and the arming threshold rises above the pulse
     - moderate
     - none in the circuit, since the specification names no skewed corner; the README's and the datasheet's one-pulse claim is made at the kit's tt, ss and ff corners, and the datasheet's Results section gives the fs case at 85 °C as failing on 5 mV pulses
     - runs outside CI on the core macro's and the channel's extraction, not repeated in this tree; no bench runs the kit's fs or sf corners
     - open: documented, circuit unchanged (arming threshold note, section At the kit's skewed corners)
   * - F9
     - OUT pulses while the supply ramps and until the references settle, with IN on a steady baseline, at tt and ff_hot
     - moderate
     - none in the circuit, since the specification names no condition for OUT during start-up; the datasheet's Operation section says that OUT is not valid until 2 µs after VDD is in range
     - runs outside CI on the core macro's extraction with ramped and cycled supplies, not repeated in this tree
     - open: documented, circuit unchanged (start-up output note)
