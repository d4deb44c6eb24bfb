Design review
=============

The architecture was reviewed before design work by readers who took no part in it, working concrete cases by hand.
A second reading of the architecture added cases C1 to C5. The first transistor loop was then read as a design
review (R14 to R29), and the revised plan once more (R30 to R34). Each row gives the failing case, its severity,
what the design does about it, and the test or run that covers it. The status says what has run on the current
design and what has not, with figures from the ``.ci/run`` of de24b60. Figures are from the schematic unless a row says model.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 30 29

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test and status
   * - R1
     - With Kp = 3 the sampled loop with two cycles of latency reaches 3.1 to 3.7 MHz at the fast corner.
     - Serious
     - Replaced by R15: the tracking gains are fractional. The TDC word of reference edge k is captured on the
       following falling edge and moves the fine code at edge k + 1.
     - ``model.bw_mhz`` and ``model.peaking_db`` at every corner and at 147, 150 and 153 MHz. Peaking met
       (0.44 to 1.18 dB, model). Bandwidth 1.35 / 2.74 / 0.86 MHz, met (model, R15).
   * - R2
     - Supply ripple on a starved-cell lock point and on the clock paths adds 1.3 to 1.6 ps pp.
     - Serious
     - The lock point is the sign arbiter on the undelayed edges. ``ref_buffer``, the TDC, ``cml2cmos``,
       ``tspc_div4`` and ``retime`` sit on the second LDO instance.
     - ``tdc`` prints the lock point's clock-rail sensitivity, and ``model.dj_supply_ps`` adds every path with
       its own gain and phase, with VB read at the calibrated code. Met at typ (1.42 ps pp), missed at slow
       and fast (11.56 and 8.38 ps pp, model, listed).
   * - R3
     - Two-tap dither leaves 3 to 5 ps steps, so the TDC stays bang-bang and LSB²/12 does not hold.
     - Serious
     - No dither. The TDC is a bang-bang detector in lock by design.
     - ``model.jitter_ps`` from the time-domain model with the measured thresholds, the ΣΔ, the latency and
       seeded noise: 0.21 to 0.87 ps rms (model estimate), met.
   * - R4
     - A fine unit of switch capacitance against a MIM coarse LSB moves the ratio with the corner.
     - Serious
     - The fine unit is MIM on the emitter tap, so both banks follow the MIM corner.
     - ``dco_tune`` prints each fine step and each coarse overlap at every corner. Fine steps up to 285 kHz,
       met. The least overlap is 23.1 % at slow, met, once each window fits its slot and waits for the units a
       change turns off (``dco-tune-bench``).
   * - R5
     - CI did not fit 120 minutes on two cores.
     - Serious
     - Per-bench CPU budgets, each fault on the shortest bench that shows it.
     - The README records the CPU time of every bench from the last whole ``.ci/run``. The run is over its
       60-minute aim, and ``amp_cal`` and ``loop`` are over their budgets (listed).
   * - R6
     - The divider's release latency biases band search by 5.6 to 13.5 MHz.
     - Serious
     - ``band_search`` raises ``SEARCH`` while it counts, a fine result within 26 LSB of an end moves one band,
       and the acquisition gear pulls in ±83 LSB. During search the divider is released on the falling
       reference edge, which removes half a period exactly, and ``start_replica`` copies the logic's release
       path onto START (residual -165 to +166 ps). The top level instances it between REFB and START.
     - cocotb ``band_top_targets`` passes at the measured parameters of every corner (model).
   * - R7
     - No exit at coarse codes 0 and 31.
     - Serious
     - The end segment is accepted at coarse 0 and 31, ``range_fail`` is set beyond it, and band moves are
       limited to two.
     - RTL bench and cocotb cases at both ends, inside and beyond. Both pass, cocotb at the measured
       parameters of every corner (model).
   * - R8
     - Calibration read code 0 while the bases still held code 15.
     - Serious
     - ``amp_cal`` holds code 0 for 32 cycles before its first read, and a trip at code 0 sets ``cal_low``.
     - The RTL bench checks the waits and the tripped-from-the-start case (passes). ``amp_cal`` starts from
       code 15 at every corner.
   * - R9
     - Temperature drift after lock restarts the search.
     - Serious
     - In tracking, an integrator near an end steps the coarse code and shifts by the band step, which is
       refined after each hand-over (R19).
     - RTL bench drift case (passes). cocotb ``drift_handover`` with the corner's measured band steps passes at
       every corner (model).
   * - R10
     - A gate-dominant LDO rejects only 12 to 20 dB near 0.4 MHz.
     - Serious
     - Buffered gate driver, faster loop and supply feed-forward to the feedback node.
     - ``ldo_psr`` after three recorded attempts: 27.7 / 25.1 / 29.5 dB against the project's 40 dB (listed,
       ``power-ldo-psr``). The model uses the simulated curves.
   * - R11
     - Band search takes 316 cycles, not the planned 1.5 µs.
     - Moderate
     - The counts are now 2 to 16 cycles for the coarse code and 16 to 64 for the fine code and end checks.
     - ``model.lock_us`` from cocotb cold starts at the measured parameters: 6.8 to 11.0 µs, met (model).
   * - R12
     - A 2 mV Vbe step is a 10.5 % current step at -40 °C.
     - Moderate
     - The amplitude window is checked at the fast corner.
     - ``amp_cal`` at fast: 0.800 and 0.784 V in the two bands, met.
   * - R13
     - ``vce_peak`` is judged at the calibrated code while code 15 runs at every start.
     - Moderate
     - The full-scale code is sized for the fast corner too.
     - ``amp_cal`` prints the full-scale collector-emitter peak: 1.115 V at fast.
   * - C1
     - A coarse hand-over from fine code 15 lands at 113, inside the other outer segment, and toggles back.
     - Serious
     - The hand-over fires only where the landing point stays 16 LSB or more from the far end.
     - RTL bench drift case (passes).
   * - C2
     - Bandwidth and peaking are computed with a TDC gain the locked loop does not have.
     - Serious
     - Measured in the time-domain model in lock with a swept reference phase tone.
     - ``model.bw_mhz``, ``model.peaking_db`` (see R1).
   * - C3
     - With EN from the clocked logic, nothing clocks the logic that would raise it.
     - Serious
     - ``bias`` and both LDOs take EN from the chip pin.
     - The ``bias`` bench powers the bias cell and both LDOs from zero at every corner (1.2 to 1.8 µs, met).
       The DCO and clock start from zero are not simulated yet (listed).
   * - C4
     - A band step measured to 16 LSB by the search makes each hand-over 14 LSB wrong.
     - Serious
     - The hand-over starts from 84 LSB and refines the step from the integrator (R19).
     - ``dco_tune`` prints the coarse steps (69 to 99 fine LSB over corners). cocotb drift case passes at the
       measured steps of every corner (model).
   * - C5
     - Comparing phase error edge by edge lets a model with half the loop gain pass.
     - Serious
     - The comparison subtracts the open-loop phase trajectory and compares the corrections.
     - ``model_agreement_typical`` and ``model_freq_step`` met. ``model_phase_step`` misses at slow by 0.36 points
       (20.36 %, listed), once the open-loop trajectory is run under the step's own reference edges.
   * - R14
     - The sign decision has about 11 ps of hysteresis, so the locked loop wanders 12 ps.
     - Serious
     - The arbiter's regeneration nodes drive one inverter each before the latch, and every internal node is
       reset in precharge (``tdc-arbiter-memory``).
     - ``tdc.hysteresis_ps`` (project row, 1 ps): met at every corner. ``loop_full.wander_pp_ps`` (project
       row, 4 ps) reads 4.15 ps at typ, down from 9.6 ps once VB no longer steps when HOLD rises. What is left
       is a slow walk inside the inner TDC code (listed, ``loop-lock-wander``).
   * - R15
     - The bang-bang gain puts the bandwidth far above 3 MHz.
     - Serious
     - 13/128 LSB a sign and 1/1024 integral for the inner codes through the ΣΔ, outer integral weights at
       most 3/8 LSB. The model reads each tone against its noise-free twin run (``model-bandwidth-slow``).
     - ``model.bw_mhz`` 1.35 / 2.74 / 0.86 MHz and peaking 0.81 / 0.44 / 1.18 dB, met (model).
   * - R16
     - The TDC was characterised with a STOP driver the chip does not have.
     - Serious
     - START and STOP have equal output stages. The bench and the model's TDC deck drive START through
       ``ref_buffer`` and ``start_replica`` and STOP through ``retime``, as the top level does, at 5 ps steps.
     - Project rows ``tdc_step_min`` and ``tdc_thresholds_missing`` at every corner.
   * - R17
     - The TDC step row could not fail on a dead line.
     - Serious
     - As R16.
     - ``tdc_step_min`` (at least 5 ps).
   * - R18
     - Off fine plates float.
     - Serious
     - Every fine unit holds its off plates at the DCO rail through two PMOS keepers.
     - ``dco_tune.code_memory_pct`` (project row, 10 %): 0.57 / 3.67 / 2.40 %, met.
   * - R19
     - The coarse step is not the fixed 98 of the hand-over.
     - Serious
     - The step starts at 84 LSB, is refined 128 tracking cycles after each hand-over, and the hand-over fires
       only inside the overlap.
     - RTL bench refinement case (passes); cocotb drift case with measured steps, ``handover_error`` (project
       row, 40 ps): 22.1 / 27.4 / 15.4 ps, met (model).
   * - R20
     - The DCO pulls 490 MHz/V on VB, and VB follows the supply.
     - Serious
     - Calibration runs in the band found, before the fine search. The DAC mirror is cascoded.
     - A supply loop on the output cascode, active while HOLD is high, takes VB/VDD to -35.6 / -29.2 /
       -41.4 dB at the calibrated code in the model's rail deck. The loop's pair sees the stage collectors
       through 10 pF, so stage mismatch no longer moves VB after HOLD (0.27 mV at most in the DAC bench).
   * - R21
     - The divider edge follows the 1.2 V supply.
     - Serious
     - ``cml2cmos`` is a differential stage on the clock rail that switches at the crossing. The latch tails
       were widened.
     - ``divider.div_supply_ps_per_mv``: -0.063 / -0.049 / -0.048 ps/mV, about four times less than before. The
       latch tails still sit under saturation at slow (listed as ``div_tail_saturation``).
   * - R22
     - The divider and buffer benches overdrive the blocks at slow.
     - Serious
     - Each corner is driven at its calibrated amplitude, and at the fallback amplitude at fast. The buffer's
       gates are AC-coupled and biased at VDD.
     - ``clock_out_swing`` 0.809 / 0.727 / 0.790 V and ``buffer_tail_headroom`` (project row, 0.2 V), met.
   * - R23
     - The clock-rail LDO was never run at its own load.
     - Serious
     - The clock-rail instance has its own lag capacitor (``lag=145u``).
     - Project rows at 0.15 mA with 612 MHz pulses: phase margin 61.6 to 67.1 °, ripple under 1 mV, met;
       rejection 27.4 to 30.9 dB against 40 (listed).
   * - R24
     - The bias cell can start into a low-current state.
     - Serious
     - The start-up lets go near half the branch current, and the two VBE resistors differ by 2.4 % so that a
       second false state at fast is gone.
     - ``bias`` bench from zero supply at every corner: VREF within 0.6 V ± 2 % and start-up under 2 µs, met.
   * - R25
     - Full scale misses the amplitude target at slow.
     - Serious
     - More full-scale DAC current (a 50 µA floor).
     - ``amp_cal``: full scale 1.119 V at slow, read once VB has settled in the logic's start-up wait,
       calibrated amplitude met at every corner; collector-emitter peak at full scale 1.115 V at fast. The six
       mismatch samples calibrate to 0.760 to 0.882 V, met.
   * - R26
     - CI takes 78.5 minutes.
     - Serious
     - ``loop_full`` starts from a preset bias code.
     - The README's CPU table from the last whole ``.ci/run`` (listed under ``cpu_budgets``).
   * - R27
     - The divide-ratio row averages two periods.
     - Moderate
     - Each of eight consecutive periods is judged.
     - ``divide_ratio`` and ``divide_ratio_max``, met.
   * - R28
     - The tuning range leaves 1.2 % at the slow top and 0.1 % at the fast bottom, before the layout adds wire.
     - Moderate
     - A tank wire-load estimate in ``dco.sp`` (``dco-tuning-range``).
     - Project rows ``range_low_margin`` and ``range_high_margin`` (1.5 %): missed at fast and slow (listed).
   * - R29
     - Two decks name the kit by an absolute path.
     - Moderate
     - Decks name ``$PDK_ROOT``.
     - Read in every deck.
   * - R30
     - Noise on VB sets the phase noise.
     - Serious
     - The DAC filter is wide while calibration ramps and adds 150 pF when the code is frozen (``DACHOLD``).
     - ``dco_pn`` counts the VB noise through the measured pushing at the code its own detector and
       comparator freeze: -106.5 / -109.3 / -106.4 dBc/Hz (estimate), met with 275 ohm base resistors. VB noise
       is 6.5 to 8.7 nV/√Hz at 1 MHz.
   * - R31
     - Calibration in a band other than the final one misses the window.
     - Serious
     - The sequencer runs the coarse search at full scale, calibrates in the band found, then runs the fine
       search.
     - ``amp_cal`` calibrates in the bands that hold 4.704 and 4.896 GHz at each corner, met. ``amp_cal`` holds
       each code 32 cycles and the detector trips at half its bias node, so ``logic_closed_loop`` is 0 at
       every corner (model).
   * - R32
     - The drawn-cell rows first allowed 10 % and 20 % code-step deviations.
     - Moderate
     - The banks are built from whole unit cells.
     - The drawn cells' own rows come with the layout.
   * - R33
     - The CPU budgets did not add up.
     - Moderate
     - The model bench runs its own short decks.
     - The README gives each bench's time in the last whole ``.ci/run``. ``amp_cal`` and ``loop`` are still
       over their budgets (listed).
   * - R34
     - A four-LSB frequency step never leaves the inner TDC code.
     - Moderate
     - The frequency step is 15 fine LSB or more, the phase step 3.5 TDC LSB.
     - ``loop``: outer codes act in the window at every corner (correction 5.0 / 5.0 / 2.0 LSB).
