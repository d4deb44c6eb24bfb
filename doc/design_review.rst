Design review
=============

Before design work the architecture was reviewed through concrete cases worked out without simulation, by
readers who took no part in the design. A second reading of the architecture added cases C1 to C5. The first
transistor loop was then read as a design review (R14 to R29), and the revised plan once more (R30 to R34).
The logic, the model and the corners were read next (R35 to R48), and the revised plan that answers them once
more (R49 to R53). Each row gives the failing case, its severity, what the design does about it, and the test
or run that covers it. The status says what has run on the current design and what has not, with figures
from the ``.ci/run`` of de24b60 unless a row names another run. Figures are from the schematic unless a row
says model.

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
       change turns off (note "DCO tuning testbench").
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
       path onto START. Its sizing runs left a residual of -165 to +166 ps over the corners (note "Release
       path and START replica in band search"). The top level instances it between REFB and START.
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
       note "LDO supply rejection falls short of 40 dB"). The model uses the simulated curves.
   * - R11
     - Band search takes 316 cycles, not the planned 1.5 µs.
     - Moderate
     - The counts are now 2 to 16 cycles for the coarse code and 16 to 64 for the fine code and end checks.
     - ``model.lock_us`` from cocotb cold starts at the measured parameters: 6.5 to 11.0 µs, met (model).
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
     - ``dco_tune`` prints the coarse steps (79 to 96 fine LSB in the upper sixteen bands over the three
       corners). cocotb drift case passes at the measured steps of every corner (model).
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
       reset in precharge (note "TDC arbiter memory").
     - ``tdc.hysteresis_ps`` (project row, 1 ps): met at every corner. ``loop_full.wander_pp_ps`` (project
       row, 4 ps) reads 4.15 ps at typ, down from 9.6 ps once VB no longer steps when HOLD rises. What is left
       is a slow walk inside the inner TDC code (listed, note "Wander of the whole transistor loop at typ").
   * - R15
     - The bang-bang gain puts the bandwidth far above 3 MHz.
     - Serious
     - 13/128 LSB a sign and 1/1024 integral for the inner codes through the ΣΔ, outer integral weights at
       most 3/8 LSB. The model reads each tone against its noise-free twin run (note "Bandwidth above 3 MHz
       at slow and the inner tracking weights").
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
     - The model's path deck reads the DIV edge at -0.065 / -0.050 / -0.035 ps/mV against VDD. The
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
     - A tank wire-load estimate in ``dco.sp`` (note "DCO tuning range, wire load and band steps").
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
     - ``loop``: outer codes act in the window at every corner (correction 4.67 / 4.67 / 1.67 LSB).
   * - R35
     - Together the supply paths push the locked phase beyond the inner TDC code, which corrects only about 2.8
       to 4.2 MHz/V of a 10 mV supply sine. No path alone is above about 1 ps at slow.
     - Serious
     - R36 to R39 bring the paths under about 2 MHz/V from VDD in all (VB 1.0, DCO rail 0.5, direct 0.3, margin
       0.2). If slow stays short, a pair of arbiters offset about ±2 ps around the lock point is the second
       lever.
     - ``supply_jitter`` at every corner, with the model printing each path's pushing in MHz/V at the locked
       operating point. Open: 1.42 / 11.56 / 8.38 ps pp (model, listed). The model reads the VB pushing at the
       calibrated code, and the rail and direct pushing still at code 15.
   * - R36
     - The direct pushing from VDD (``push_vdd``) comes from a 50 mV step at coarse 16, fine 0 and bias code 15
       with every load on one source, not from the locked operating point.
     - Serious
     - Read it at the locked band, fine code and calibrated code, with the bank drivers, buffer, divider and
       detector each on its own supply source. The DCO rail's pushing is read at slow and fast as well.
     - The model prints the pushing of each load. Open.
   * - R37
     - With VDD - VB at 0.13 to 0.28 V the cascoded PMOS mirror cannot reject the supply. Its supply loop runs
       only while HOLD is high and starts some 60 µs after it, and VB noise is 6.5 to 8.7 nV/√Hz against about
       3.6 for -118 dBc/Hz.
     - Serious
     - A shunt-regulated VB: the replica for DC with a plain mirror, a filtered copy of its node (2 MΩ into 20
       pF, shorted while HOLD is low), a PMOS source of about 100 µA into VB and an npn13G2 shunt to ground,
       driven by a transconductor that compares VB with the filtered node. The 160 pF stays on VB. The supply
       loop, tracking copy and hold switch are removed.
     - ``bias_dac``: VB/VDD at most -46 dB from 0.1 to 20 MHz at every code and corner, then ``amp_cal``,
       ``dco_pn`` and the model. Open (``dac_supply_rejection``, ``dac_vb_noise`` and ``dac_hold_switch``
       listed).
   * - R38
     - Bank drivers and tank loads sit on VDD. The PMOS keepers of an on coarse cell form an accumulation
       varactor from the collector to VDD, which fits fast being worst (-6.7 MHz/V). The buffer's gate bias and
       tail and the first divider stage also carry VDD into the tank.
     - Serious
     - Coarse drivers on a quiet VDDB (VDD through about 200 kΩ into 40 pF, since the lines are static), the
       buffer's gate bias from a filtered VDDQ, and the first divider stage AC-coupled from the tank with its
       bias on VDDQ. The fine drivers stay on VDD because the ΣΔ toggles them.
     - The per-load pushing of R36, ``clock_out_swing``, the range rows and the DIV edge's supply sensitivity.
       Open.
   * - R39
     - With a PMOS pass the LDO's in-band rejection is about y_inj/(gm·A·β) and the output capacitor cancels, so
       40 dB up to 5 MHz needs a crossover near 300 MHz.
     - Moderate
     - An NMOS pass on a charge-pumped gate is the structural fix (about 43 dB at 5 MHz with the loop). A VREF RC
       filter, bypassed while EN settles, is the small one. The rows stay at 40 dB.
     - ``ldo_psr`` and ``ldo_clk_psr`` at every corner. Open: 27.7 / 25.1 / 29.5 dB and 29.4 / 27.4 / 30.9 dB
       (listed).
   * - R40
     - Phase noise keeps 0.4 to 0.5 dB of margin on the schematic (-106.5 dBc/Hz at typ, -106.4 at fast), and a
       loaded Q 10 to 20 % lower after extraction would cost 0.6 to 0.9 dB.
     - Serious
     - R37 for the VB part, and less core noise at the calibrated swing (base resistance, flicker, device
       length).
     - ``dco_pn`` on the extracted core at every corner, by source. In progress: the core is drawn and
       ``dco_pn`` prints its core part at every corner. On the extracted core at typ (``signoff sim``) the core
       part is -108.7 dBc/Hz; the CI run gives the other corners.
   * - R41
     - The sequencer hangs on register writes. ``reg_auto`` written after reset leaves it in OFF with the divider
       in reset, ``reg_mode`` set during calibration leaves it in CAL, a mode change in lock jumps the bias code
       or restarts calibration with the loop closed, and ``cal_fail`` and ``cal_low`` clear only at reset.
     - Serious
     - A write of ``reg_auto`` or ``reg_mode`` restarts the sequence from the DCO start, CAL leaves on fallback,
       and the flags clear when a calibration starts.
     - An Icarus case for each write in every state. Mended: ``make logic-bench`` passes with a case for each
       write of ``reg_auto`` and ``reg_mode`` at every sequencer state (``failures = 0``).
   * - R42
     - A lost lock or a lost reference is not flagged. After a hand-over the loop is in acquisition, where the
       unlock rule is not armed, so ``locked`` stays high for up to 2048 cycles (indefinitely on the preset
       path). A stopped reference freezes the codes and flags, since every flop runs on REF, and the acquisition
       time-out restarts whenever the loop tracks.
     - Serious
     - The unlock rule is armed in acquisition after a hand-over. A reference watchdog on a divided DCO clock
       that the search never resets raises ``ref_lost`` and drops ``locked``, and a time-out on LOOP without lock
       restarts the search.
     - cocotb cases for a stopped reference and for a loop lost after a hand-over. Mended in the logic: the
       watchdog (``rtl/ref_watchdog.sv``) counts DIV and raises ``ref_lost`` after eight DIV cycles, and both
       cases pass in cocotb at typ and fast (``signoff sim`` of ``model``; slow in the CI run). The watchdog is
       blind while the divider is held in reset, because every divider stage takes the search reset, and the
       transistor decks hold its clock low (``watchdog_deck_wiring`` listed).
   * - R43
     - CI takes 94 minutes against the 120-minute stop, before extraction and the flow are added. The spec rows
       take 67 minutes because ``loop_full`` starts after the nine ``amp_cal`` runs, and the faults 26.5 minutes.
     - Moderate
     - The locked rows start the longest benches first. Each fault goes on the shortest bench that shows it (the
       fine unit on the fine step of ``dco_tune``), configurations run side by side where cores idle, and
       ``amp_cal`` comes within 12 minutes a run.
     - The README's time table from the last whole ``.ci/run``, within 90 minutes on 8 cores. Mended for the
       bound: the ``.ci/run`` of bd41e3a took 64.2 minutes with the drawn cells (spec rows 55.1, faults 8.6).
       ``amp_cal`` (19.0 to 33.5 minutes a run) and ``loop`` (24.5 to 28.1 a corner) stay over their aims
       (``cpu_budgets`` listed).
   * - R44
     - The range margin rests on the wire-load estimate. On the schematic the slow top keeps 0.57 % and the fast
       bottom 0.77 % beyond the specification, and the specification fixes the code widths.
     - Moderate
     - After extraction the shift is compared with the estimate at each corner, and L1 (outside the drawn cells)
       recentres the range if one end gets short.
     - The range rows on the extracted DCO. Mended: the drawn cells lower the bands by 1.3 to 1.6 % at the
       bottom and 2.5 to 3.0 % at the top, and L1 at 1.46 nH leaves 12 MHz at the slow top and 11 MHz at the
       fast bottom (``dco_tune`` with ``signoff sim``; the README's layout table). The 1.5 % margin rows stay
       missed (listed). The extraction leaves out the keeper wells' n-well junction; counted as the kit's
       n-well diode, it takes the range top below 4.896 GHz at typ and slow (``coarse_nwell_junction`` listed).
   * - R45
     - ``make crossings`` shows ``amp_cal`` at slow and -40 °C ending in ``cal_fail`` at code 15 (0.681 and 0.532
       V), a point that the specification's temperature range holds.
     - Moderate
     - R37's DAC, with its full scale sized at slow and cold.
     - The crossings record. Open (``crossing_failures`` listed, from the crossings run on a472932).
   * - R46
     - The README said that the verdict was in the pending list, where it is not. One datasheet figure came from
       an earlier run, the missed stretch row ``cal_pn_penalty`` (7.4 dB against 1 dB) was not on the pending
       list, and eighteen notes said who ran a deck instead of what was run.
     - Moderate
     - The README states the verdict of the run it cites, every README and datasheet figure comes from the run it
       names, the pending list holds every missed row with its mechanism, and the notes name the deck, corner or
       command, or say that it is not recorded.
     - Read in each file against the results table of the ``.ci/run`` of de24b60. Mended: the README gives
       SIGNOFF OPEN with its counts, the datasheet's fast bandwidth reads 0.86 MHz, ``cal_pn_penalty_stretch`` is
       on the pending list under a key of its own because a stretch row gates nothing, and the eighteen notes say
       what was run, or that its command line is not recorded.
   * - R47
     - ``dco_pn`` runs the DCO from an ideal 0.9 V source and leaves out its rail, the largest source. The LDO's
       output noise of 147 to 152 nV/√Hz at 1 MHz through 19 to 97 MHz/V of rail pushing gives about -104 dBc/Hz
       at typ and -99.6 at fast (model), 3 to 7 dB above the core.
     - Serious
     - ``dco_pn`` runs the DCO from its LDO and counts the rail in the row's figure and by source. The LDO's
       output noise comes down to about 20 nV/√Hz at 1 MHz (a VREF filter, the divider's noise gain, the input
       pair), and the rail pushing is read at the locked point.
     - ``phase_noise`` with the rail counted, and a project row for the LDO's output noise at 1 MHz, at most 20
       nV/√Hz at every corner. In progress: ``dco_pn`` runs the DCO from the bias cell and its LDO and prints the
       core, VB and rail parts. At the calibrated code the rail pushing is only 3.5 / 31.7 / -9.1 MHz/V, so the
       rail adds little (-128.4 / -109.7 / -120.2 dBc/Hz on the schematic, ``signoff sim`` of ``dco_pn``); the
       LDO's noise row comes with the supply redesign.
   * - R48
     - Near its threshold the sign arbiter resolves slowly (about 0.22 ns a time constant, 1.4 ns at 0.4 ps and
       2.5 ns at a few femtoseconds) against about 3.2 ns to the capture edge, so a small share of cycles is
       still resolving when the logic captures the sign.
     - Moderate
     - The capture flop's resolution time is checked against that share, or the sign is captured twice.
     - A short transient of the capture flop against the arbiter's measured resolution time, or a second capture.
       Run outside CI (``benches/capture.sp``, ``benches/capture_flop.sp`` at typ and slow): 6.0e-4 of cycles are
       still resolving at the capture edge at slow, and the flop then leaves 47 s between failures if the filter
       path leaves it 1.5 ns. A second capture is the fix and is not built yet (``tdc_second_capture``
       listed).
   * - R49
     - VB has no headroom at slow and cold. At ss, 1.14 V and -40 °C, 0.8 V needs about 1.5 times the current of
       code 15, which lifts VB to about 1.09 V and leaves about 50 mV for the VB source and the replica mirror.
       VB/VDD then falls to about -39 dB and the top codes stop adding current.
     - Serious
     - More amplitude a milliampere at slow and cold (the de-Q resistor from 84 to about 65 Ω saves about 50 mV
       of VB, and the base resistors), a weak-inversion VB source with a W/L of several hundred, and the VB
       pushing and budgets read again.
     - A project row on ``bias_dac`` or ``amp_cal``: VDD - VB at least 0.1 V at full scale at slow and -40 °C.
       Open.
   * - R50
     - The filtered nodes are not up when the sequencer starts. VDDQ (20 µs), VDDB (8 µs) and VB (160 pF from
       about 100 µA) are far from their levels when the coarse search starts at 1.5 to 2.1 µs, so every band read
       is wrong and lock comes no earlier than about 30 µs.
     - Serious
     - A PMOS bypass across each filter resistor while the logic is in reset and until the sequencer leaves its
       start wait, a boost current into VB while it is far below its filtered reference, and a start wait taken
       from a power-up deck that holds VB, VDDB and VDDQ from zero.
     - The power-up deck in the model with these nodes, and ``lock_time`` at every corner. Open
       (``power_up_deck`` listed).
   * - R51
     - HOLD commits VB to a 40 µs filter while the code may still move. In fallback ``dachold`` rises about 0.12
       µs after the first reference edge, before the bias cell has settled at slow, and a ``reg_mode`` write in
       lock changes the code with ``dachold`` high.
     - Serious
     - ``dachold`` falls on every code change, mode write and restart, and rises only once the code has been
       steady for a count taken from the power-up deck. In ``bias_dac`` a code change closes the filter's short
       for about 1 µs by itself.
     - An Icarus assertion that the code never changes while ``dachold`` is high, and a cocotb check that VB is
       within 1 mV of its level 1 µs after each step, in both modes. Open.
   * - R52
     - Drawn as arrayed unit cells, the banks extract one MOS a unit (about 632 against 64 in the schematic). The
       loop deck goes from about 520 to about 1090 MOS and the time a step roughly doubles, so ``loop_full``
       alone would pass 90 minutes.
     - Serious
     - Each bank cell's switch, pull-down and keepers are drawn as one multi-finger device of whole fingers, and
       only the MIM units are arrayed, so the extracted netlist keeps four MOS a cell.
     - A short test counts the MOS of each extracted cell against its schematic, and one ``loop_full`` step is
       timed on the extracted deck before the whole run. Mended: Magic extracts every finger of a kit PCell as a
       device of its own, so each device is one finger of the cell's whole width (the coarse switch two), and
       ``tests/test_layout.py`` finds 25 and 44 MOS, equal to the schematics. The open pre-run of ``loop_full``
       at typ took 18.9 ms a step extracted against 18.5 ms on the schematics.
   * - R53
     - The order of the work redraws the core and spends attempts early. The supply-rejection changes move sizes
       in ``dco_core`` and the tank's loads after they are drawn (R49's resistors, R40's core noise, and the
       first divider stage off the collectors, which lifts every band by about 0.7 % against 0.77 % left at the
       fast bottom). Work on the flow taken first would spend the last attempts of ``phase_noise``,
       ``lock_wander`` and ``model_phase_step`` before their fixes.
     - Serious
     - Each layout script takes its sizes from the top of the file, so that a later size change is one line and a
       rerun, and the core's sizes are checked against R49 before drawing. ``phase_noise``, ``lock_wander`` and
       ``model_phase_step`` wait with the supply rows until the redesign.
     - Read in the layout scripts and in the pending list's attempt counts. Mended in the scripts: each takes its
       sizes from variables at its top. The R49 check on the schematic core at slow and -40 °C gives VDD - VB of
       0.144 V at full scale. ``lock_wander`` and ``model_phase_step`` stand at attempt 3 of 3 (listed).
