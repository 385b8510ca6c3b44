Design review
=============

These are the findings R1 to R10 of the design review of the architecture (lightpulse-cfd design review of the plan), each with the fix taken into the first cut and the test or run that covers it. The status column gives the state in the signoff run named in the README, on the schematic.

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
     - residual row; tests/test_trim_cosim.py with balance points at 20.4 and 20.6 codes
     - closed
   * - R6
     - an I/gm threshold drifts with temperature and a small pair spreads it outside 1 to 4 mV
     - serious
     - lvt pair of at least 1600 µm² a side, 230 µm² loads, threshold from a 25:24 finger ratio
     - arming row on 20 seeds; project row threshold_corners at every corner
     - closed for the row; without mismatch the threshold is lowest at ff_hot, so it does not follow kT/q across the corners
   * - R7
     - at ff_hot the crossing moves early while arming does not, so OUT follows ARM_D at 5 mV
     - serious
     - Δ from an R-C of the ladder's own devices, rising edge only; ARM_D 0.3 ns; lower arming threshold
     - arm_lead_ns and delta_ns at every corner (project row arm_lead); walk row at ff_hot
     - closed for the lead; Δ runs 2.1 to 3.9 ns, outside the architecture's 1.4 to 2.0 ns window, see the delay note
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
     - a channel run with TRIM from a tt search, swept at ss_cold and ff_hot (trim_drift_ps)
     - open: the DAC units share VBP with the tails, and the drift run is not built
