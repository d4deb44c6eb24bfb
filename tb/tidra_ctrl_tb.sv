// Self-checking testbench that closes tidra_ctrl around a phase-accumulator model of the DCO, divider and TDC.
`timescale 1ns/1ps

module tidra_ctrl_tb;

  localparam real REF_PS = 1.0e12 / 150.0e6;
  localparam real LSB_HZ = 240.0e3;      // fine step
  localparam int  DESIGN_STEP = 98;      // fine steps per coarse step by design
  localparam real TDC_PS = 13.0;
  localparam real CENTER_HZ = 4.8e9 - (16 * DESIGN_STEP + 64) * LSB_HZ;

  // DUT
  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic [8:0] tdc_q = 9'b0;
  logic       cmp;
  logic       reg_mode = 1'b0;
  logic       reg_run_cal = 1'b0;
  logic       reg_loop_en = 1'b1;
  logic       reg_track = 1'b1;
  logic [4:0] reg_coarse = 5'd16;
  logic [6:0] reg_fine = 7'd64;
  logic [3:0] reg_bias = 4'd5;
  logic       reg_auto = 1'b0;
  logic       div_clk = 1'b0;
  logic [4:0] coarse;
  logic [6:0] therm;
  logic [3:0] bin;
  logic [3:0] dac;
  logic       div_rst, locked, cal_fail, cal_low, cal_done, range_fail, dachold, search, ref_lost;

  tidra_ctrl dut (.*);

  bit ref_running = 1'b1;

  always #(REF_PS / 2000.0) if (ref_running) clk = !clk;

  // TDC WORDS
  localparam logic [8:0] E_P1 = 9'b000000001;
  localparam logic [8:0] E_M1 = 9'b000000000;
  localparam logic [8:0] E_P2 = 9'b000000011;
  localparam logic [8:0] E_M2 = 9'b000100000;
  localparam logic [8:0] E_P3 = 9'b000000111;
  localparam logic [8:0] E_P5 = 9'b000011111;
  localparam logic [8:0] E_M3 = 9'b001100000;
  localparam logic [8:0] E_M5 = 9'b111100000;

  // BOOKKEEPING
  integer failures = 0;
  integer unknown_outputs = 0;

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("FAIL %0t: %s", $time, what);
    end
  endtask

  // A case that the design is known to miss is printed and counted apart, and
  // stays listed until the design meets it.
  integer known_misses = 0;

  task automatic known_miss(input bit ok, input string what);
    if (!ok) begin
      known_misses++;
      $display("MISS %0t: %s", $time, what);
    end
  endtask

  function automatic int fine_code();
    int thermometer;
    thermometer = therm[0] + therm[1] + therm[2] + therm[3] + therm[4] + therm[5] + therm[6];
    return thermometer * 16 + bin;
  endfunction

  // LOOP MODEL
  bit  model_on = 1'b0;
  real free_hz = CENTER_HZ;              // DCO frequency at coarse 0, fine 0
  real drift_hz = 0.0;                   // change of free_hz per cycle
  real phase_ps = 0.0;                   // divider edge after reference edge
  int  coarse_lsb = DESIGN_STEP;         // band step of the model DCO
  real pull_hz = 0.0;                    // DCO shift a bias code below 15
  int  applied_coarse, applied_fine, applied_dac;
  bit  applied_div_rst;
  logic [8:0] forced_q = 9'b0;

  function automatic logic [8:0] quantise(input real t_ps);
    logic [8:0] word;
    int steps;
    real magnitude;
    magnitude = t_ps < 0.0 ? -t_ps : t_ps;
    steps = $rtoi(magnitude / TDC_PS);
    if (steps > 4)
      steps = 4;
    word = '0;
    word[0] = t_ps > 0.0;
    for (int i = 0; i < steps; i++)
      if (word[0])
        word[1 + i] = 1'b1;
      else
        word[5 + i] = 1'b1;
    return word;
  endfunction

  function automatic int tdc_error(input logic [8:0] word);
    if (word[0])
      return 1 + word[1] + word[2] + word[3] + word[4];
    else
      return -(1 + word[5] + word[6] + word[7] + word[8]);
  endfunction

  always @(posedge clk) begin
    if (rst_n && $signed(dut.error) != tdc_error(dut.tdc_word))
      check(1'b0, "TDC word decode");
    #0.5;
    if (rst_n && therm != 7'h7f >> (7 - (fine_code() >> 4)))
      check(1'b0, "thermometer code");
    if (model_on) begin
      if (applied_div_rst)
        phase_ps = 0.0;
      else
        phase_ps += 32.0e12 / (free_hz + (applied_coarse * coarse_lsb + applied_fine) * LSB_HZ
                               + (15 - applied_dac) * pull_hz) - REF_PS;
      if (phase_ps > REF_PS / 2.0)
        phase_ps -= REF_PS;
      else if (phase_ps < -REF_PS / 2.0)
        phase_ps += REF_PS;
      free_hz += drift_hz;
      tdc_q = quantise(phase_ps);
    end else begin
      tdc_q = forced_q;
    end
    applied_coarse = coarse;
    applied_fine = fine_code();
    applied_dac = dac;
    applied_div_rst = div_rst;
  end

  // DIVIDED DCO
  // The divided clock follows the model DCO while the divider is released. Its
  // first edge comes 15 DCO cycles after the release, as in the divider. With the
  // loop model running, each rising edge is placed at the model's divider phase
  // after the next reference edge, so in lock it dithers across that edge as the
  // real one does. Without a reference it runs free.
  real div_due = 0.0;

  function automatic real dco_hz();
    return free_hz + (applied_coarse * coarse_lsb + applied_fine) * LSB_HZ + (15 - applied_dac) * pull_hz;
  endfunction

  always @(posedge clk) begin
    #0.6;
    div_due = $realtime - 0.6 + (REF_PS + phase_ps) / 1000.0;
  end

  always begin
    div_clk = 1'b0;
    wait (div_rst === 1'b0);
    #(15.0e9 / dco_hz());
    while (div_rst === 1'b0) begin
      if (model_on && ref_running && div_due > $realtime)
        #(div_due - $realtime);
      div_clk = 1'b1;
      #(16.0e9 / dco_hz());
      div_clk = 1'b0;
      if (!(model_on && ref_running && div_due > $realtime))
        #(16.0e9 / dco_hz());
    end
  end

  // HELPERS
  task automatic cycles(input int n);
    repeat (n) @(posedge clk);
  endtask

  task automatic count_unknown();
    logic [35:0] bits;
    bits = {coarse, therm, bin, dac, div_rst, locked, cal_fail, cal_low, cal_done, range_fail, dachold, search, ref_lost};
    foreach (bits[i])
      if (bits[i] !== 1'b0 && bits[i] !== 1'b1)
        unknown_outputs++;
  endtask

  // Reset with the presets already set, released away from the clock edge.
  // Reset with the presets already set, released away from the clock edge.
  task automatic restart();
    #1.1;
    rst_n = 1'b0;
    @(posedge clk);
    #1.0;
    count_unknown();
    if (reg_auto) begin
      check(dac == 4'd15 && !dachold && !search, "full-scale bias and wide filter in reset");
    end else begin
      check(coarse == reg_coarse && fine_code() == reg_fine, "presets in reset");
      check(dac == ((reg_run_cal || reg_mode) ? 4'd15 : reg_bias), "bias preset in reset");
    end
    check(div_rst && !locked && !cal_fail && !cal_low && !cal_done && !range_fail && !ref_lost, "flags in reset");
    cycles(2);
    #1.3;
    rst_n = 1'b1;
    if (!reg_auto)
      wait (!div_rst);
  endtask

  task automatic wait_lock(input int limit, output int taken);
    taken = 0;
    while (!locked && taken < limit) begin
      @(posedge clk);
      taken++;
    end
  endtask

  // Held error in an open loop for a number of cycles.
  task automatic hold_error(input logic [8:0] word, input int n);
    forced_q = word;
    cycles(n);
  endtask

  // Errors of +1 and -1 in turn until the acquisition gear hands over to tracking.
  task automatic settle_small(input int limit, output int taken);
    taken = 0;
    while (!dut.tracking && taken < limit) begin
      hold_error(taken % 2 ? E_M1 : E_P1, 1);
      taken++;
      #1.0;
    end
  endtask

  task automatic wait_coarse(input int limit, output int taken);
    logic [4:0] first;
    first = coarse;
    taken = 0;
    while (coarse == first && taken < limit) begin
      @(posedge clk);
      taken++;
    end
  endtask

  task automatic wait_dac(input logic [3:0] code, input int limit, output int taken);
    taken = 0;
    while (dac != code && taken < limit) begin
      @(posedge clk);
      #0.1;
      taken++;
    end
  endtask

  // COMPARATOR MODEL
  int trip_code = 16;                    // negative trips always, above 15 never
  int trip_cases[4] = '{7, 15, -1, 16};

  int trip_delay = 0;                    // cycles the comparator needs at the trip code itself
  int dac_age = 0;
  logic [3:0] dac_seen = '0;

  always @(posedge clk)
    if (dac != dac_seen) begin
      dac_seen <= dac;
      dac_age  <= 0;
    end else
      dac_age <= dac_age + 1;

  always @* cmp = trip_code < 0 || (trip_code <= 15 &&
                  (dac > trip_code || (dac == trip_code && dac_age >= trip_delay)));

  // HAND-OVER MONITOR
  bit watching = 1'b0;
  int last_coarse, coarse_moves, lock_drops;

  int  handover_window = 0;
  real handover_ps = 0.0;                // largest phase error after a hand-over

  always @(posedge clk) begin
    if (!watching) begin
      coarse_moves = 0;
      lock_drops = 0;
      last_coarse = coarse;
      handover_window = 0;
      handover_ps = 0.0;
    end else begin
      if (coarse != last_coarse) begin
        coarse_moves++;
        handover_window = 300;
      end
      if (!locked)
        lock_drops++;
      if (handover_window > 0) begin
        handover_window--;
        if (phase_ps > handover_ps)
          handover_ps = phase_ps;
        else if (-phase_ps > handover_ps)
          handover_ps = -phase_ps;
      end
      last_coarse = coarse;
    end
  end

  // SEQUENCE MONITOR
  bit         recording = 1'b0;
  logic [2:0] steps[$];
  bit         bias_moved_in_search, dachold_early;

  always @(posedge clk) begin
    #0.2;
    if (!recording) begin
      steps.delete();
      bias_moved_in_search = 1'b0;
      dachold_early = 1'b0;
    end else begin
      if (steps.size() == 0 || steps[$] != dut.seq_step)
        steps.push_back(dut.seq_step);
      if (dut.seq_step == 3'd1 && !dut.u_seq.calibrated && dac != 4'd15)
        bias_moved_in_search = 1'b1;
      if (!reg_mode && dachold && !cal_done)
        dachold_early = 1'b1;
    end
  end

  function automatic string step_list();
    string text = "";
    foreach (steps[i])
      text = {text, $sformatf("%0d", steps[i])};
    return text;
  endfunction

  // Cold start in the sequencer mode, timed from the reset release to the lock flag.
  task automatic auto_start(input int limit, output int taken);
    reg_auto = 1'b1;
    model_on = 1'b1;
    phase_ps = 0.0;
    recording = 1'b0;
    restart();
    recording = 1'b1;
    wait_lock(limit, taken);
  endtask

  // Sequencer run to the divider release; the loop's starting codes are returned.
  task automatic auto_search(output int found_coarse, output int found_fine);
    reg_auto = 1'b1;
    model_on = 1'b1;
    phase_ps = 0.0;
    restart();
    wait (dut.seq_step == 3'd4);
    #1.0;
    found_coarse = coarse;
    found_fine = fine_code();
  endtask


  // REFERENCE MONITOR
  // A running reference must never raise ref_lost. The flag may stay up for a
  // few cycles after the reference returns, until the watchdog has seen it.
  int  running_cycles = 1000;
  int  quiet_most = 0;
  real last_ref_ns = 0.0;

  always @(posedge clk) begin
    last_ref_ns = $realtime;
    if (running_cycles < 1000)
      running_cycles++;
    if (ref_lost && ref_running && running_cycles > 8)
      check(1'b0, "ref_lost with a running reference");
  end

  always @(posedge div_clk)
    if (ref_running && running_cycles > 8 && dut.u_watchdog.quiet > quiet_most)
      quiet_most = dut.u_watchdog.quiet;

  // Stops the reference at a random point of its period, and returns the time
  // from its last rising edge to ref_lost, or -1 when the flag stays low.
  task automatic stop_reference(input real gap_ns, output real lost_ns, output bit lock_seen);
    real stopped_at;
    #(0.37 * REF_PS / 1000.0);
    ref_running = 1'b0;
    stopped_at = last_ref_ns;
    lost_ns = -1.0;
    lock_seen = 1'b0;
    while ($realtime - stopped_at < gap_ns) begin
      #0.1;
      if (ref_lost && lost_ns < 0.0)
        lost_ns = $realtime - stopped_at;
      if (locked && lost_ns >= 0.0)
        lock_seen = 1'b1;
    end
  endtask

  // Restarts the reference with a phase step of a third of a period.
  task automatic resume_reference();
    phase_ps += REF_PS / 3.0;
    running_cycles = 0;
    ref_running = 1'b1;
  endtask

  // Cycles until the sequencer is at a step, with the lock flag if asked.
  task automatic reach_step(input logic [2:0] target_step, input bit with_lock, input int limit, output bit reached);
    int n;
    n = 0;
    cycles(4);
    while (!(dut.seq_step == target_step && (!with_lock || locked)) && n < limit) begin
      @(posedge clk);
      #0.2;
      n++;
    end
    reached = n < limit;
  endtask

  // State right after a write that restarts the sequence: START at full scale
  // with the divider in reset and the wide bias filter.
  task automatic check_restart(input string what);
    cycles(1);
    #0.3;
    check(dut.seq_step == 3'd0 && div_rst && dac == 4'd15 && !dachold && !locked && !search
          && !cal_fail && !cal_low && !cal_done,
          $sformatf("%s: START at full scale (step %0d, dac %0d, div_rst %0d, dachold %0d)",
                    what, dut.seq_step, dac, div_rst, dachold));
  endtask

  // TESTS
  localparam int FRAC = 10;
  int taken, target, start_fine, start_coarse, landing, moved;
  string what, expected_steps;
  bit reached;

  initial begin
    $timeformat(-9, 1, " ns", 10);

    // Reset state at power-up
    #0.2;
    @(posedge clk);
    #1.0;
    count_unknown();

    // Direction in an open loop
    model_on = 1'b0;
    reg_track = 1'b1;
    forced_q = E_P1;
    restart();
    cycles(3);
    start_fine = fine_code();
    // At 1/1024 LSB a cycle the integrator needs about 2000 cycles to move the
    // fine code by two LSB, clear of the sigma-delta's own step.
    hold_error(E_P1, 2200);
    check(fine_code() > start_fine, "fine code rises for e = +1");
    start_fine = fine_code();
    hold_error(E_M3, 40);
    check(fine_code() < start_fine, "fine code falls for e = -3");
    check(coarse == 5'd16, "no hand-over near mid range");

    // Lock in tracking from a phase and frequency error
    model_on = 1'b1;
    free_hz = CENTER_HZ - 3 * LSB_HZ;
    phase_ps = 40.0;
    restart();
    wait_lock(1000, taken);
    check(locked, $sformatf("tracking lock within 1000 cycles (took %0d)", taken));
    $display("info: tracking lock after %0d cycles at fine %0d", taken, fine_code());
    check(fine_code() >= 64 && fine_code() <= 70, $sformatf("fine code near 67 after lock (%0d)", fine_code()));

    // Pull-in over 20 MHz in the acquisition gear
    for (int sign = -1; sign <= 1; sign += 2) begin
      reg_track = 1'b0;
      reg_fine = sign > 0 ? 7'd20 : 7'd107;
      target = reg_fine + sign * 83;
      free_hz = CENTER_HZ + (64 - target) * LSB_HZ;
      phase_ps = 0.0;
      restart();
      wait_lock(4000, taken);
      check(locked, $sformatf("acquisition lock of %0d LSB within 4000 cycles (took %0d)", sign * 83, taken));
      check(dut.tracking, "tracking gear after acquisition");
      $display("info: pull-in of %0d LSB locked after %0d cycles at fine %0d", sign * 83, taken, fine_code());
      check(fine_code() >= target - 4 && fine_code() <= target + 4,
            $sformatf("fine code %0d after pull-in to %0d", fine_code(), target));
    end

    // Lock flag in an open loop
    model_on = 1'b0;
    reg_track = 1'b1;
    reg_fine = 7'd64;
    restart();
    repeat (30) begin
      hold_error(E_P1, 1);
      hold_error(E_M1, 1);
    end
    check(!locked, "no lock before 64 small errors");
    repeat (10) begin
      hold_error(E_P1, 1);
      hold_error(E_M1, 1);
    end
    check(locked, "lock after 64 small errors");
    hold_error(E_P5, 15);
    hold_error(E_P1, 40);
    check(locked, "lock kept with 15 saturated cycles in a window");
    hold_error(E_M5, 8);
    hold_error(E_M1, 10);
    hold_error(E_P5, 8);
    cycles(2);
    check(!locked, "unlock after 16 saturated cycles within 32");
    hold_error(E_M1, 80);
    check(locked, "lock regained");
    force dut.tracking = 1'b0;
    hold_error(E_P5, 40);
    check(locked, "unlock rule not armed in the acquisition gear");
    release dut.tracking;
    hold_error(E_P5, 20);
    check(!locked, "unlock rule armed again in tracking");

    // Hand-over landing at the top end
    reg_fine = 7'd110;
    restart();
    forced_q = E_P2;
    wait_coarse(2000, taken);
    #1.0;
    landing = dut.u_filter.integ >>> FRAC;
    $display("info: top hand-over after %0d cycles, integrator %0d, fine %0d", taken, landing, fine_code());
    check(coarse == 5'd17, "coarse steps up at the top end");
    check(landing == 120 - 84, $sformatf("top landing code %0d", landing));
    check(!dut.tracking, "acquisition gear after the hand-over");

    // The acquisition gear moves the integrator up, then settles.
    hold_error(E_P3, 8);
    settle_small(200, taken);
    check(taken >= 16 && taken <= 18, $sformatf("tracking after %0d small errors, 16 sign changes", taken));
    moved = (dut.u_filter.integ >>> FRAC) - landing;
    repeat (63) begin
      hold_error(E_P1, 1);
      hold_error(E_M1, 1);
    end
    check(dut.band_step == 84, "band step kept until the loop has tracked for 128 cycles");
    hold_error(E_P1, 2);
    #1.0;
    $display("info: integrator moved %0d LSB after the top hand-over, band step %0d", moved, dut.band_step);
    check(moved > 0 && dut.band_step == 84 - moved, $sformatf("band step %0d refined by %0d after an up hand-over", dut.band_step, moved));
    hold_error(E_M1, 300);
    check(coarse == 5'd17, "no return after the top hand-over");

    // Hand-over landing at the bottom end
    reg_fine = 7'd20;
    restart();
    check(dut.band_step == 84, "band step restarts at 84 after reset");
    forced_q = E_M2;
    wait_coarse(2000, taken);
    #1.0;
    landing = dut.u_filter.integ >>> FRAC;
    $display("info: bottom hand-over after %0d cycles, integrator %0d, fine %0d", taken, landing, fine_code());
    check(coarse == 5'd15, "coarse steps down at the bottom end");
    check(landing == 7 + 84, $sformatf("bottom landing code %0d", landing));
    hold_error(E_P3, 8);
    settle_small(200, taken);
    moved = (dut.u_filter.integ >>> FRAC) - landing;
    repeat (65) begin
      hold_error(E_P1, 1);
      hold_error(E_M1, 1);
    end
    #1.0;
    check(dut.tracking && moved > 0 && dut.band_step == 84 + moved,
          $sformatf("band step %0d refined by %0d after a down hand-over", dut.band_step, moved));
    hold_error(E_P1, 300);
    check(coarse == 5'd15, "no return after the bottom hand-over");

    // Refinement is clamped to the spread of the band step
    reg_fine = 7'd110;
    restart();
    forced_q = E_P2;
    wait_coarse(2000, taken);
    hold_error(E_P5, 60);
    settle_small(200, taken);
    repeat (65) begin
      hold_error(E_P1, 1);
      hold_error(E_M1, 1);
    end
    #1.0;
    check(dut.band_step == 64, $sformatf("band step %0d clamped at 64", dut.band_step));

    // No hand-over at the coarse ends
    reg_coarse = 5'd31;
    reg_fine = 7'd110;
    restart();
    hold_error(E_P5, 600);
    check(coarse == 5'd31 && fine_code() == 127, "clamped at coarse 31");
    reg_coarse = 5'd0;
    reg_fine = 7'd20;
    restart();
    hold_error(E_M5, 600);
    check(coarse == 5'd0 && fine_code() == 0, "clamped at coarse 0");

    // No hand-over in the acquisition gear
    reg_coarse = 5'd16;
    reg_fine = 7'd110;
    reg_track = 1'b0;
    restart();
    hold_error(E_P5, 600);
    check(coarse == 5'd16 && fine_code() == 127, "no hand-over in acquisition");
    reg_track = 1'b1;

    // Drift through both hand-overs in closed loop
    for (int sign = 1; sign >= -1; sign -= 2) begin
      model_on = 1'b1;
      reg_coarse = 5'd16;
      reg_fine = sign > 0 ? 7'd100 : 7'd28;
      free_hz = CENTER_HZ + (64 - int'(reg_fine)) * LSB_HZ;
      phase_ps = 0.0;
      restart();
      wait_lock(1000, taken);
      check(locked, "lock before the drift");
      start_coarse = coarse;
      watching = 1'b1;
      drift_hz = -sign * LSB_HZ * 30.0 / 6000.0;
      cycles(6000);
      drift_hz = 0.0;
      cycles(3000);
      watching = 1'b0;
      $display("info: drift %0d, coarse %0d to %0d in %0d moves, fine %0d, %0d unlocked cycles",
               sign, start_coarse, coarse, coarse_moves, fine_code(), lock_drops);
      check(coarse_moves == 1 && coarse == start_coarse + sign, "one hand-over under drift");
      check(lock_drops == 0, "lock kept through the hand-over");
    end

    // Band step refined under drift, two hand-overs each way
    coarse_lsb = 76;
    reg_coarse = 5'd16;
    reg_fine = 7'd100;
    free_hz = 4.8e9 - (16 * coarse_lsb + 100) * LSB_HZ;
    phase_ps = 0.0;
    restart();
    wait_lock(1000, taken);
    check(locked, "lock before the refinement drift");
    start_coarse = coarse;
    watching = 1'b1;
    drift_hz = -LSB_HZ / 200.0;
    while (coarse_moves < 2 && taken < 80000) begin
      cycles(1);
      taken++;
    end
    cycles(2000);
    drift_hz = LSB_HZ / 200.0;
    while (coarse_moves < 4 && taken < 160000) begin
      cycles(1);
      taken++;
    end
    cycles(2000);
    drift_hz = 0.0;
    watching = 1'b0;
    $display("info: refinement drift, coarse %0d to %0d and back to %0d in %0d moves, band step %0d, %0d unlocked cycles, %.1f ps at hand-overs",
             start_coarse, start_coarse + 2, coarse, coarse_moves, dut.band_step, lock_drops, handover_ps);
    check(coarse_moves == 4 && coarse == start_coarse, "two hand-overs each way");
    check(dut.band_step >= 74 && dut.band_step <= 78, $sformatf("band step %0d refined toward 76", dut.band_step));
    check(lock_drops == 0, "lock kept through refined hand-overs");
    check(handover_ps <= 40.0, $sformatf("phase error %.1f ps after a hand-over", handover_ps));
    coarse_lsb = DESIGN_STEP;
    model_on = 1'b0;

    // Amplitude calibration trips
    reg_run_cal = 1'b1;
    foreach (trip_cases[n]) begin
      trip_code = trip_cases[n];
      restart();
      if (trip_code == 7) begin
        wait_dac(4'd0, 200, taken);
        check(taken == 16, $sformatf("start wait of %0d cycles", taken));
        wait_dac(4'd1, 200, taken);
        check(taken == 32, $sformatf("settling wait of %0d cycles", taken));
        wait_dac(4'd2, 200, taken);
        check(taken == 32, $sformatf("step of %0d cycles", taken));
      end
      check(!cal_done, "calibration not done while it runs");
      cycles(600);
      check(cal_done, "calibration done");
      $display("info: trip at %0d gives code %0d, cal_low %0d, cal_fail %0d", trip_code, dac, cal_low, cal_fail);
      if (trip_code < 0)
        check(dac == 0 && cal_low && !cal_fail, "comparator tripped from the start");
      else if (trip_code > 15)
        check(dac == 15 && cal_fail && !cal_low, "comparator never trips");
      else
        check(dac == trip_code && !cal_fail && !cal_low, $sformatf("trip at code %0d", trip_code));
      trip_code = 16;
      cycles(100);
      check(trip_cases[n] > 15 || dac == (trip_cases[n] < 0 ? 0 : trip_cases[n]), "code frozen after calibration");
    end

    // Marginal trip, read only after the full wait
    trip_code = 7;
    trip_delay = 20;
    restart();
    cycles(450);
    $display("info: marginal trip at %0d gives code %0d", trip_code, dac);
    check(cal_done && dac == 4'd7 && !cal_fail && !cal_low, "marginal trip read at its own code");
    trip_delay = 0;

    // Fallback and preset bias
    trip_code = 3;
    reg_mode = 1'b1;
    restart();
    cycles(500);
    check(dac == 15 && !cal_fail && !cal_low && !cal_done && dut.cal_state == 3'd0, "fallback holds full scale");
    reg_mode = 1'b0;
    reg_run_cal = 1'b0;
    restart();
    cycles(500);
    check(dac == reg_bias && !cal_fail && !cal_low, "preset bias without calibration");

    // Loop disabled
    reg_loop_en = 1'b0;
    restart();
    hold_error(E_P5, 200);
    check(coarse == reg_coarse && fine_code() == reg_fine && !locked, "codes held with the loop off");

    // SEQUENCER MODE
    reg_loop_en = 1'b1;
    reg_run_cal = 1'b0;
    free_hz = CENTER_HZ;

    // Cold start, calibrated, with the DCO pulled by the calibrated code
    reg_mode = 1'b0;
    pull_hz = 2.5e6;
    trip_code = 7;
    auto_start(4000, taken);
    $display("info: calibrated cold start locked after %0d cycles, steps %s, coarse %0d fine %0d code %0d, %0d band moves",
             taken, step_list(), coarse, fine_code(), dac, dut.u_search.moves);
    check(locked && step_list() == "012345", $sformatf("calibrated sequence %s", step_list()));
    check(dac == 4'd7 && cal_done && dachold && !cal_fail && !cal_low, "calibrated code 7 held");
    check(!bias_moved_in_search && !dachold_early, "full scale in the coarse search, hold only after calibration");
    check(dut.tracking && !search && !range_fail, "tracking gear at lock");
    recording = 1'b0;

    // Unlock and relock
    free_hz += 40.0e6;
    taken = 0;
    while (locked && taken < 400) begin
      cycles(1);
      taken++;
    end
    check(!locked, $sformatf("unlock after a 40 MHz jump (%0d cycles)", taken));
    recording = 1'b1;
    wait_lock(4000, taken);
    $display("info: relock after %0d cycles, steps %s, code %0d", taken, step_list(), dac);
    check(locked && step_list() == "1345", $sformatf("search again without calibration, steps %s", step_list()));
    check(dac == 4'd7 && cal_done, "calibrated code kept through the relock");
    recording = 1'b0;
    free_hz = CENTER_HZ;

    // Acquisition that never settles
    reg_mode = 1'b1;
    reg_auto = 1'b1;
    model_on = 1'b1;
    phase_ps = 0.0;
    restart();
    wait (dut.seq_step == 3'd5);
    free_hz += 40.0e6;
    recording = 1'b1;
    taken = 0;
    while (dut.seq_step == 3'd5 && taken < 6000) begin
      cycles(1);
      taken++;
    end
    free_hz = CENTER_HZ;
    check(!dut.tracking && taken >= 4088 && taken <= 4098,
          $sformatf("bands searched again after %0d cycles in the acquisition gear", taken));
    wait_lock(4000, taken);
    check(locked && step_list() == "51345", $sformatf("lock after a failed acquisition, steps %s", step_list()));
    recording = 1'b0;

    // Cold start, fallback
    reg_mode = 1'b1;
    auto_start(4000, taken);
    $display("info: fallback cold start locked after %0d cycles, steps %s", taken, step_list());
    check(locked && step_list() == "01345", $sformatf("fallback sequence %s", step_list()));
    check(dac == 4'd15 && dachold && !cal_done && !cal_fail, "full scale held in fallback");
    recording = 1'b0;

    // Calibration that cannot succeed, and a trip at code 0
    reg_mode = 1'b0;
    for (int n = 0; n < 2; n++) begin
      trip_code = n == 0 ? 16 : -1;
      auto_start(4000, taken);
      $display("info: trip at %0d, locked after %0d cycles, code %0d, cal_fail %0d, cal_low %0d",
               trip_code, taken, dac, cal_fail, cal_low);
      if (n == 0)
        check(locked && dac == 4'd15 && cal_fail && !cal_low && dachold, "calibration failure keeps code 15 and locks");
      else
        check(locked && dac == 4'd0 && cal_low && !cal_fail && dachold, "trip at code 0 sets cal_low and locks");
      recording = 1'b0;
    end
    trip_code = 7;
    pull_hz = 0.0;

    // Search at both ends of the range, inside and beyond
    reg_mode = 1'b1;
    for (int n = 0; n < 4; n++) begin
      target = n == 0 ? 12 : n == 1 ? -10 : n == 2 ? 31 * DESIGN_STEP + 124 : 31 * DESIGN_STEP + 140;
      free_hz = 4.8e9 - target * LSB_HZ;
      auto_search(start_coarse, start_fine);
      $display("info: target at %0d, search gives coarse %0d fine %0d, range_fail %0d",
               target, start_coarse, start_fine, range_fail);
      check(start_coarse == (n < 2 ? 0 : 31), $sformatf("end band for target %0d", target));
      check(range_fail == (n == 1 || n == 3), $sformatf("range_fail for target %0d", target));
      if (n == 0 || n == 2) begin
        wait_lock(2000, taken);
        check(locked && !range_fail, $sformatf("lock in the end segment for target %0d", target));
      end
    end

    // Margin rule between two bands that both hold the target. With a band
    // step of 84 the overlap is fine 0 to 43 of band 10, and the band with the
    // larger margin is 9 below fine 21.5 and 10 above it.
    coarse_lsb = 84;
    for (int n = 0; n < 4; n++) begin
      landing = n == 0 ? 4 : n == 1 ? 20 : n == 2 ? 23 : 39;
      target = 10 * coarse_lsb + landing;
      free_hz = 4.8e9 - target * LSB_HZ;
      auto_search(start_coarse, start_fine);
      $display("info: target at fine %0d of band 10, search gives coarse %0d fine %0d after %0d moves",
               landing, start_coarse, start_fine, dut.u_search.moves);
      check(start_coarse == (landing < 22 ? 9 : 10), $sformatf("band with more margin for fine %0d of band 10", landing));
      check(start_coarse == 9 ? start_fine - (landing + coarse_lsb) <= 16 && landing + coarse_lsb - start_fine <= 16
                              : start_fine - landing <= 16 && landing - start_fine <= 16,
            $sformatf("fine %0d within a segment of the target", start_fine));
    end
    coarse_lsb = DESIGN_STEP;

    // At most two band moves
    reg_mode = 1'b0;
    free_hz = CENTER_HZ;
    pull_hz = 7.5e6;
    auto_search(start_coarse, start_fine);
    $display("info: pulled by %0d LSB, search gives coarse %0d fine %0d after %0d moves",
             int'(8 * pull_hz / LSB_HZ), start_coarse, start_fine, dut.u_search.moves);
    check(start_coarse == 14 && dut.u_search.moves == 2 && !range_fail, "two band moves at most");
    pull_hz = 0.0;

    // REGISTER WRITES
    // Every write of reg_mode, both ways, at each step restarts the sequence from
    // the DCO start and locks in the new mode. CAL is only reached calibrated.
    model_on = 1'b1;
    free_hz = CENTER_HZ;
    trip_code = 7;
    reg_coarse = 5'd16;
    reg_fine = 7'd64;
    reg_bias = 4'd15;
    reg_track = 1'b1;
    reg_loop_en = 1'b1;
    reg_run_cal = 1'b0;
    for (int from = 0; from < 2; from++)
      for (int at = 0; at < 7; at++) if (from == 0 || at != 2) begin
        what = $sformatf("reg_mode %0d to %0d at step %0d%s", from, 1 - from, at > 5 ? 5 : at, at == 6 ? " locked" : "");
        reg_mode = from;
        reg_auto = 1'b1;
        phase_ps = 0.0;
        restart();
        reach_step(at > 5 ? 3'd5 : 3'(at), at == 6, 4000, reached);
        check(reached, {what, ": step reached"});
        reg_mode = 1 - from;
        check_restart(what);
        recording = 1'b1;
        wait_lock(4000, taken);
        expected_steps = from ? "012345" : "01345";
        check(locked && step_list() == expected_steps,
              $sformatf("%s: locked after %0d cycles, steps %s", what, taken, step_list()));
        check(from ? dac == 4'd7 && cal_done : dac == 4'd15 && !cal_done, $sformatf("%s: bias code %0d", what, dac));
        recording = 1'b0;
      end

    // A write of reg_auto to 0 at each step hands the loop to the presets at once,
    // and a write back to 1 starts the sequence again.
    reg_mode = 1'b0;
    for (int at = 0; at < 7; at++) begin
      what = $sformatf("reg_auto 1 to 0 at step %0d%s", at > 5 ? 5 : at, at == 6 ? " locked" : "");
      reg_auto = 1'b1;
      phase_ps = 0.0;
      restart();
      reach_step(at > 5 ? 3'd5 : 3'(at), at == 6, 4000, reached);
      check(reached, {what, ": step reached"});
      reg_auto = 1'b0;
      cycles(2);
      #0.3;
      check(dut.seq_step == 3'd7 && !div_rst && !search && coarse == reg_coarse && fine_code() == reg_fine
            && dac == reg_bias && !dachold && !locked,
            $sformatf("%s: presets and a released divider (step %0d, coarse %0d, fine %0d, dac %0d)",
                      what, dut.seq_step, coarse, fine_code(), dac));
      wait_lock(1000, taken);
      check(locked && dut.seq_step == 3'd7, $sformatf("%s: preset loop locked after %0d cycles", what, taken));
      what = $sformatf("reg_auto 0 to 1 after step %0d%s", at > 5 ? 5 : at, at == 6 ? " locked" : "");
      reg_auto = 1'b1;
      check_restart(what);
      recording = 1'b1;
      wait_lock(4000, taken);
      check(locked && step_list() == "012345" && dac == 4'd7,
            $sformatf("%s: locked after %0d cycles, steps %s, code %0d", what, taken, step_list(), dac));
      recording = 1'b0;
    end

    // reg_auto written to 1 after a reset in the preset path
    reg_auto = 1'b0;
    restart();
    cycles(100);
    reg_auto = 1'b1;
    check_restart("reg_auto 0 to 1 after reset");
    wait_lock(4000, taken);
    check(locked && dac == 4'd7, $sformatf("reg_auto 0 to 1 after reset: locked after %0d cycles", taken));

    // The calibration flags clear when a calibration starts
    trip_code = 16;
    reg_mode = 1'b0;
    auto_start(4000, taken);
    check(locked && cal_fail, "calibration failure flagged");
    trip_code = -1;
    reg_mode = 1'b1;
    check_restart("reg_mode 0 to 1 after a failed calibration");
    reg_mode = 1'b0;
    check_restart("reg_mode 1 to 0 after a failed calibration");
    wait (dut.seq_step == 3'd2);
    #1.0;
    check(!cal_fail && !cal_low, "flags clear while the new calibration runs");
    wait_lock(4000, taken);
    check(locked && cal_low && !cal_fail && dac == 4'd0, "new calibration flags a trip at code 0 only");

    reg_auto = 1'b0;
    reg_run_cal = 1'b1;
    trip_code = 16;
    restart();
    cycles(700);
    check(cal_done && cal_fail, "preset path: calibration failure flagged");
    trip_code = 7;
    reg_mode = 1'b1;
    cycles(2);
    #0.3;
    check(dac == 4'd15 && !cal_fail && !cal_low && !cal_done && !dachold, "preset path: fallback write clears the flags");
    reg_mode = 1'b0;
    cycles(30);
    check(!cal_fail && !cal_done, "preset path: calibration runs again");
    cycles(600);
    check(cal_done && dac == 4'd7 && !cal_fail && !cal_low, "preset path: calibration again after the write");
    reg_run_cal = 1'b0;

    // LOCK TIME-OUT
    // A loop that tracks without locking and never saturates searches again
    // after the time-out, counted from the loop step.
    reg_mode = 1'b1;
    reg_auto = 1'b1;
    model_on = 1'b1;
    phase_ps = 0.0;
    restart();
    wait (dut.seq_step == 3'd5);
    model_on = 1'b0;
    settle_small(200, taken);
    taken += 1;
    check(dut.tracking && !locked, "tracking before lock");
    while (dut.seq_step == 3'd5 && taken < 6000) begin
      hold_error(taken % 2 ? E_M2 : E_P2, 1);
      taken++;
      #0.3;
    end
    check(taken >= 4088 && taken <= 4098 && dut.seq_step == 3'd1,
          $sformatf("tracking loop without lock searched again after %0d cycles", taken));
    model_on = 1'b1;
    wait_lock(4000, taken);
    check(locked, "lock after the time-out");

    // LOSS OF LOCK AFTER A HAND-OVER
    // The preset path, open: lock, hand over at the top end, then saturate in the
    // acquisition gear that follows.
    model_on = 1'b0;
    reg_auto = 1'b0;
    reg_mode = 1'b0;
    reg_track = 1'b1;
    reg_coarse = 5'd16;
    reg_fine = 7'd100;
    restart();
    repeat (40) begin
      hold_error(E_P1, 1);
      hold_error(E_M1, 1);
    end
    check(locked, "preset path locked before the hand-over");
    forced_q = E_P2;
    wait_coarse(2000, taken);
    #1.0;
    check(coarse == 5'd17 && !dut.tracking && locked, "hand-over keeps the lock flag in the acquisition gear");
    taken = 0;
    while (locked && taken < 100) begin
      hold_error(E_P5, 1);
      taken++;
    end
    check(!locked && !dut.tracking && taken >= 16 && taken <= 20,
          $sformatf("unlock in the acquisition after a hand-over after %0d saturated cycles", taken));
    hold_error(E_P5, 100);
    check(!locked, "no lock while saturated");

    // The sequencer, closed: drift through a hand-over, then a 40 MHz jump
    // while the loop acquires again.
    recording = 1'b0;
    reg_mode = 1'b1;
    reg_auto = 1'b1;
    reg_fine = 7'd64;
    model_on = 1'b1;
    free_hz = CENTER_HZ - 40 * LSB_HZ;
    phase_ps = 0.0;
    restart();
    wait_lock(4000, taken);
    check(locked, "sequencer locked before the drift");
    start_coarse = coarse;
    drift_hz = -LSB_HZ / 50.0;
    wait_coarse(20000, taken);
    drift_hz = 0.0;
    check(coarse != start_coarse && !dut.tracking && locked, "hand-over under drift");
    free_hz += 40.0e6;
    recording = 1'b1;
    taken = 0;
    while (locked && taken < 400) begin
      cycles(1);
      taken++;
    end
    $display("info: 40 MHz jump after a hand-over unlocked after %0d cycles", taken);
    check(!locked && taken <= 40, $sformatf("unlock after a hand-over within 40 cycles (%0d)", taken));
    wait_lock(4000, taken);
    check(locked && step_list() == "51345", $sformatf("search again after a hand-over, steps %s", step_list()));
    recording = 1'b0;
    free_hz = CENTER_HZ;

    // REFERENCE WATCHDOG
    // A stopped reference in lock, in the sequencer and in the preset path
    begin
      real lost_ns;
      bit  lock_seen;
      logic [4:0] held_coarse;
      int held_fine;

      reg_mode = 1'b0;
      reg_auto = 1'b1;
      model_on = 1'b1;
      pull_hz = 0.0;
      phase_ps = 0.0;
      restart();
      wait_lock(4000, taken);
      check(locked && !ref_lost, "locked before the reference stops");
      cycles(100);
      #0.5;
      held_coarse = coarse;
      held_fine = fine_code();
      stop_reference(1000.0, lost_ns, lock_seen);
      $display("info: sequencer, ref_lost %.1f ns after the last reference edge", lost_ns);
      check(lost_ns > 0.0 && lost_ns <= 12 * REF_PS / 1000.0 && !locked && !lock_seen,
            $sformatf("stopped reference flagged within 12 periods (%.1f ns), lock dropped", lost_ns));
      check(ref_lost && coarse == held_coarse && fine_code() == held_fine && dac == 4'd7,
            $sformatf("codes held while the reference is stopped (coarse %0d, fine %0d, dac %0d)", coarse, fine_code(), dac));
      resume_reference();
      recording = 1'b1;
      taken = 0;
      while (ref_lost && taken < 20) begin
        @(posedge clk);
        #0.2;
        check(!locked, "no lock flag while the reference returns");
        taken++;
      end
      $display("info: ref_lost falls %0d cycles after the reference returns", taken);
      check(!ref_lost && taken <= 8, $sformatf("ref_lost falls %0d cycles after the reference returns", taken));
      wait_lock(4000, taken);
      check(locked && step_list() == "51345" && dac == 4'd7,
            $sformatf("relock after the reference returns, steps %s, code %0d", step_list(), dac));
      recording = 1'b0;

      reg_auto = 1'b0;
      reg_fine = 7'd64;
      restart();
      wait_lock(1000, taken);
      check(locked, "preset path locked before the reference stops");
      stop_reference(500.0, lost_ns, lock_seen);
      $display("info: preset path, ref_lost %.1f ns after the last reference edge", lost_ns);
      check(lost_ns > 0.0 && lost_ns <= 12 * REF_PS / 1000.0 && !locked && !lock_seen,
            $sformatf("preset path: stopped reference flagged (%.1f ns), lock dropped", lost_ns));
      resume_reference();
      cycles(20);
      check(!ref_lost && !locked, "preset path: flag clear and lock to be regained");
      wait_lock(1000, taken);
      check(locked, $sformatf("preset path: relock after %0d cycles", taken));

      // Stopped during a count of the coarse search, with the divider running
      reg_auto = 1'b1;
      phase_ps = 0.0;
      restart();
      wait (dut.seq_step == 3'd1 && dut.u_search.state == 2'd2);
      cycles(1);
      stop_reference(300.0, lost_ns, lock_seen);
      check(lost_ns > 0.0, "reference stopped in a search count is flagged");
      resume_reference();
      recording = 1'b1;
      wait_lock(4000, taken);
      check(locked && dac == 4'd7, $sformatf("lock after the search was interrupted, steps %s", step_list()));
      recording = 1'b0;

      // The divider is held in reset through START and CAL, and no other divided
      // clock runs, so the watchdog cannot see the reference stop there.
      phase_ps = 0.0;
      restart();
      cycles(20);
      stop_reference(300.0, lost_ns, lock_seen);
      known_miss(lost_ns > 0.0, "reference stopped with the divider in reset is flagged");
      resume_reference();
      wait_lock(4000, taken);
      check(locked, "lock after a stop in START");
      $display("info: watchdog, longest run of %0d divided cycles without a seen reference edge", quiet_most);
    end
    reg_auto = 1'b0;
    reg_mode = 1'b0;
    model_on = 1'b0;

    @(negedge clk);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("known_misses = %0d", known_misses);
    $finish;
  end

  initial begin
    #20ms;
    $display("FAIL watchdog");
    $fatal(1);
  end

endmodule
