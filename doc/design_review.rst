Design review
=============

The architecture was reviewed before design work by readers who took no part in it, working concrete cases by hand.
A second reading of the architecture added cases C1 to C5. Each row gives the failing case, its severity, what the
design does about it, and the test or run that covers it. The status column says what has run on the
current design and what comes later.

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
     - The RTL uses Kp = 2 and Ki = 1/64 in tracking (``pi_filter``). The TDC word of reference edge k is
       captured on the following falling edge and moves the fine code at edge k + 1, so the loop latency
       is one reference cycle plus the logic's output delay.
     - ``model.bw_mhz`` and ``model.peaking_db`` at every corner. Not run: the model is not built yet.
   * - R2
     - Supply ripple on a starved-cell lock point and on the clock paths adds 1.3 to 1.6 ps pp.
     - Serious
     - The lock point is the sign arbiter on the undelayed edges. ``ref_buffer``, the TDC, ``cml2cmos``,
       ``tspc_div4`` and ``retime`` sit on the second LDO instance (``tidra.sp``).
     - ``tdc`` prints ``lock_supply_ps_per_mv``. Run at typ (see README). ``model.dj_supply_ps`` comes
       with the model.
   * - R3
     - Two-tap dither leaves 3 to 5 ps steps, so the TDC stays bang-bang and LSB²/12 does not hold.
     - Serious
     - No dither. The TDC is a bang-bang detector in lock by design.
     - ``model.jitter_ps`` from the time-domain model. Not run: the model is not built yet.
   * - R4
     - A fine unit of switch capacitance against a MIM coarse LSB moves the ratio with the corner.
     - Serious
     - The fine unit is MIM on the emitter tap, so both banks follow the MIM corner.
     - ``dco_tune`` prints each fine step and each coarse overlap. Run at typ, slow and fast: overlaps
       24.8 % or more, fine steps 233 to 306 kHz, so the 300 kHz limit is missed at slow and listed. The
       crossings are not run yet.
   * - R5
     - CI did not fit 120 minutes on two cores.
     - Serious
     - ``loop_full`` starts near lock, and ngspice's time a step on the whole deck was measured on the first
       loop and sets the length of the run.
     - CPU time of every bench is recorded in the README from the last full run.
   * - R6
     - The divider's release latency biases band search by 5.6 to 13.5 MHz.
     - Serious
     - Band search is not built yet. ``benches/divider.sp`` measures the release latency it will need.
     - cocotb case with targets at fine codes 120 to 145. Not built yet (pending).
   * - R7
     - No exit at coarse codes 0 and 31.
     - Serious
     - Band search is not built yet.
     - cocotb cases at both ends. Not built yet (pending).
   * - R8
     - Calibration read code 0 while the bases still held code 15.
     - Serious
     - ``amp_cal`` holds code 0 for 32 cycles (213 ns, over five times the 20 ns base filter plus the 18 ns
       detector) before its first read, and a trip at code 0 sets ``cal_low``.
     - The RTL bench checks the waits and the tripped-from-the-start case (passes). The ``amp_cal`` bench
       starts from code 15 and runs at every corner.
   * - R9
     - Temperature drift after lock restarts the search.
     - Serious
     - In tracking, an integrator within 8 LSB of an end steps the coarse code and shifts by the fixed 98 LSB
       design ratio (see C1 and C4).
     - The RTL bench ramps the free-running frequency by 30 LSB each way and checks one hand-over, no return
       and no loss of lock (passes). The model run over -40 to 125 °C comes with the model.
   * - R10
     - A gate-dominant LDO rejects only 12 to 20 dB near 0.4 MHz.
     - Serious
     - ``ldo`` has a buffered gate driver (a replica-loaded PMOS transconductor stage).
     - The ``ldo`` bench prints PSR from 100 kHz to 20 MHz and the row ``ldo_psr`` holds it to 40 dB. The
       first design reaches 20 to 27 dB and is listed as unmet.
   * - R11
     - Band search takes 316 cycles, not the planned 1.5 µs.
     - Moderate
     - The cold-start budget carries 2.2 µs.
     - ``model.lock_us``. Not built yet.
   * - R12
     - A 2 mV Vbe step is a 10.5 % current step at -40 °C.
     - Moderate
     - The amplitude window is checked at the fast corner.
     - ``amp_cal`` at fast.
   * - R13
     - ``vce_peak`` is judged at the calibrated code while code 15 runs at every start.
     - Moderate
     - The full-scale code is sized for the fast corner too.
     - ``amp_cal`` prints ``vce_fullscale_pk_v``.
   * - C1
     - A coarse hand-over from fine code 15 lands at 113, inside the other outer segment, and toggles back.
     - Serious
     - Hand-over only within 8 LSB of an end: from below 8 the integrator lands at 105 or more, from above 119
       at 22 or less, both clear of the other zone. The band search rule is not built yet and must keep the
       band with the larger margin.
     - RTL bench drift case (passes). Band search part pending.
   * - C2
     - Bandwidth and peaking are computed with a TDC gain the locked loop does not have. A bang-bang
       detector with 0.66 ps rms at its input has about 15 times the linear gain.
     - Serious
     - To be measured in the time-domain model in lock with a small injected reference phase tone, which
       the model must carry.
     - ``model.bw_mhz``, ``model.peaking_db``. Not built yet (pending, with this rule).
   * - C3
     - With EN from the clocked logic, nothing clocks the logic that would raise it.
     - Serious
     - ``bias`` and both LDOs take EN from the chip pin (``tidra.sp``), not from the logic. A power-up deck
       from zero at each corner is still to be written, and its times go into the model.
     - Power-up deck not built yet (pending).
   * - C4
     - A band step measured to 16 LSB by the search makes each hand-over 14 LSB wrong.
     - Serious
     - The hand-over shifts by the fixed design ratio of 98 LSB, which the MIM units hold over corners.
     - ``dco_tune`` prints each coarse step in fine LSB. It reads 89 to 93 at typ and 72 to 83 at fast, so
       this case is still open and listed as ``coarse_ratio``.
   * - C5
     - Comparing phase error edge by edge lets a model with half the loop gain pass.
     - Serious
     - The comparison will subtract the open-loop phase trajectory and compare the corrections.
     - ``model_phase_step``, ``model_freq_step``, ``model_agreement_typical``. Not built yet (pending, with
       this rule).
