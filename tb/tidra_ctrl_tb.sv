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
  logic [4:0] coarse;
  logic [6:0] therm;
  logic [3:0] bin;
  logic [3:0] dac;
  logic       div_rst, locked, cal_fail, cal_low, cal_done, range_fail, dachold, search;

  tidra_ctrl dut (.*);

  always #(REF_PS / 2000.0) clk = !clk;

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

  // HELPERS
  task automatic cycles(input int n);
    repeat (n) @(posedge clk);
  endtask

  task automatic count_unknown();
    logic [34:0] bits;
    bits = {coarse, therm, bin, dac, div_rst, locked, cal_fail, cal_low, cal_done, range_fail, dachold, search};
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
    check(div_rst && !locked && !cal_fail && !cal_low && !cal_done && !range_fail, "flags in reset");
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

  // TESTS
  localparam int FRAC = 10;
  int taken, target, start_fine, start_coarse, landing, moved;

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
    while (dut.seq_step == 3'd5 && taken < 3000) begin
      cycles(1);
      taken++;
    end
    free_hz = CENTER_HZ;
    check(!dut.tracking && taken >= 2040 && taken <= 2050,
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
