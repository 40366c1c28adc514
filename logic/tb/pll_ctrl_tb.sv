`timescale 1ns/1ps

module pll_ctrl_tb;

  logic        ref_clk = 1'b0;
  logic        rst_n;
  logic        div_clk = 1'b0;
  logic        bb = 1'b0;
  logic [3:0]  band;
  logic [14:0] therm;
  logic [5:0]  bin;
  logic [3:0]  p;
  logic [1:0]  s;
  logic        cp_en;
  logic        en_bias;
  logic        en_ring;
  logic        locked;
  logic        lost;
  logic        cal_fail;
  logic [3:0]  reg_addr = 4'd0;
  logic [7:0]  reg_wdata = 8'd0;
  logic        reg_we = 1'b0;
  logic [7:0]  reg_rdata;

  pll_ctrl dut (.*);

  // Icarus reports every concatenation as unknown in $isunknown, so the outputs are gathered here
  logic [47:0] outputs;
  assign outputs = {band, therm, bin, p, s, cp_en, en_bias, en_ring, locked, lost, cal_fail, reg_rdata};

  int passed = 0;
  int failed = 0;
  int cases = 0;
  int unknown_outputs = 0;

  task automatic check(input bit ok, input string what);
    if (ok) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL at %0d ns: %s", $time, what);
    end
  endtask

  // ring model
  // The ring runs at corner * 6.2 GHz / 1.104^band at mid-code, the DAC spans +12.5 % to -12.5 %
  // from code 0 to 1023, and the proportional path adds kp of the frequency while the PFD is up or down.
  localparam real TOP_GHZ = 6.2;
  localparam real BAND_RATIO = 1.104;
  localparam real REF_HALF_NS = 5.0;
  localparam real NEVER = 1.0e12;

  real band_ghz [16];
  real corner = 1.0;
  real kp = 0.25;
  real drift_offset = 1.0;
  real drift_per_us = 0.0;
  real drift_from = 0.0;
  real gap_start = NEVER;
  real gap_end = NEVER;
  int  pfd = 0;
  real last_div_rise = 0.0;
  real last_ref_rise = 0.0;
  real div_period = 0.0;

  function automatic int dac_code();
    int ones = 0;
    for (int i = 0; i < 15; i++) ones += int'(therm[i]);
    return ones * 64 + int'(bin);
  endfunction

  function automatic real drift_now();
    return drift_offset * (1.0 + drift_per_us * ($realtime - drift_from) / 1000.0);
  endfunction

  function automatic real dac_factor(input int code);
    return 1.125 - 0.25 * code / 1023.0;
  endfunction

  function automatic real ring_ghz();
    real f;
    if (en_ring !== 1'b1 || $isunknown(band) || $isunknown(therm) || $isunknown(bin)) return 0.0;
    f = corner * drift_now() * band_ghz[band] * dac_factor(dac_code());
    if (cp_en === 1'b1) f = f * (1.0 + kp * pfd);
    return f;
  endfunction

  function automatic int ratio();
    if ($isunknown(p) || $isunknown(s)) return 32;
    return 4 * int'(p) + int'(s);
  endfunction

  task automatic drift_ramp(input real per_us);
    drift_offset = drift_now();
    drift_from = $realtime;
    drift_per_us = per_us;
  endtask

  // reference, divider, PFD and sampler
  // The sampler output leaves through a nonblocking assignment, so the logic takes the decision one
  // reference cycle later, as it does from the transistor sampler.
  initial begin : model
    real rate;
    real half;
    real phase;
    real last;
    real t_ref;
    real t_div;
    real t_retune;
    real t_next;
    int  which;
    real b;

    b = TOP_GHZ;
    for (int i = 0; i < 16; i++) begin
      band_ghz[i] = b;
      b = b / BAND_RATIO;
    end
    phase = 0.0;
    last = 0.0;
    t_ref = REF_HALF_NS;
    t_retune = NEVER;
    forever begin
      rate = ring_ghz();
      half = ratio() / 2.0;
      t_div = (rate > 0.0) ? $realtime + (half - phase) / rate : NEVER;
      t_next = t_ref;
      which = 0;
      if (t_div < t_next) begin
        t_next = t_div;
        which = 1;
      end
      if (t_retune < t_next) begin
        t_next = t_retune;
        which = 2;
      end
      if (t_next > $realtime) #(t_next - $realtime);
      phase = phase + rate * ($realtime - last);
      last = $realtime;
      case (which)
        0: begin
          ref_clk = !ref_clk;
          if (ref_clk) begin
            last_ref_rise = $realtime;
            bb <= (pfd == -1);
            pfd = (pfd == -1) ? 0 : 1;
            t_ref = t_ref + REF_HALF_NS;
          end else begin
            t_ref = t_ref + REF_HALF_NS;
            if (t_ref >= gap_start && t_ref < gap_end) t_ref = gap_end;
          end
        end
        1: begin
          phase = (phase > half) ? phase - half : 0.0;
          div_clk = !div_clk;
          if (div_clk) begin
            pfd = (pfd == 1) ? 0 : -1;
            div_period = $realtime - last_div_rise;
            last_div_rise = $realtime;
          end
        end
        default: ;
      endcase
      t_retune = (which == 2) ? NEVER : $realtime + 0.001;
    end
  end

  // monitors
  int  previous_code = 512;
  int  code_wraps = 0;
  int  bad_therm = 0;
  logic [3:0] previous_band = 4'd8;
  int  band_changes = 0;

  always @(posedge ref_clk) begin
    #0.5;
    if (rst_n !== 1'b1 && rst_n !== 1'b0) begin
    end else begin
      if ($isunknown(outputs)) begin
        unknown_outputs++;
        if (unknown_outputs < 5) $display("unknown output at %0d ns: %b", $time, outputs);
      end else begin
        if ((previous_code >= 1000 && dac_code() <= 23) || (previous_code <= 23 && dac_code() >= 1000)) begin
          code_wraps++;
        end
        if ((therm & (therm + 15'd1)) != 15'd0) bad_therm++;
        if (band != previous_band) band_changes++;
        previous_code = dac_code();
        previous_band = band;
      end
    end
  end

  // register bus, driven on the falling edge
  task automatic write_register(input logic [3:0] address, input logic [7:0] data);
    @(negedge ref_clk);
    reg_addr = address;
    reg_wdata = data;
    reg_we = 1'b1;
    @(negedge ref_clk);
    reg_we = 1'b0;
  endtask

  task automatic read_register(input logic [3:0] address, output logic [7:0] data);
    @(negedge ref_clk);
    reg_addr = address;
    @(posedge ref_clk);
    #0.5;
    data = reg_rdata;
  endtask

  task automatic cycles(input int count);
    repeat (count) @(posedge ref_clk);
    #0.5;
  endtask

  task automatic reset_dut();
    @(negedge ref_clk);
    rst_n = 1'b0;
    drift_offset = 1.0;
    drift_per_us = 0.0;
    cycles(4);
    @(negedge ref_clk);
    rst_n = 1'b1;
    cycles(3);
  endtask

  task automatic set_ratio(input int n);
    write_register(4'h1, 8'((n % 4) << 4 | (n / 4)));
  endtask

  // waits for a condition, counting reference cycles, -1 on timeout
  task automatic wait_locked(input int limit, output int taken);
    taken = -1;
    for (int i = 0; i < limit; i++) begin
      if (locked === 1'b1) begin
        taken = i;
        break;
      end
      cycles(1);
    end
  endtask

  task automatic wait_closed(input int limit, output int taken);
    taken = -1;
    for (int i = 0; i < limit; i++) begin
      if (cp_en === 1'b1) begin
        taken = i;
        break;
      end
      cycles(1);
    end
  endtask

  task automatic mean_code(input int count, output real mean);
    int sum = 0;
    for (int i = 0; i < count; i++) begin
      cycles(1);
      sum += dac_code();
    end
    mean = real'(sum) / count;
  endtask

  // expected search result from the model at mid-code
  function automatic real model_count(input int b, input int n);
    return 256.0 * corner * band_ghz[b] * dac_factor(512) / (n * 0.1);
  endfunction

  function automatic int best_band(input int n);
    int best = 0;
    for (int b = 1; b < 16; b++) begin
      if ((model_count(b, n) - 256.0) ** 2 < (model_count(best, n) - 256.0) ** 2) best = b;
    end
    return best;
  endfunction

  function automatic bit acceptable_band(input int b, input int n);
    real error = model_count(b, n) - 256.0;
    real least = model_count(best_band(n), n) - 256.0;
    if (error < 0) error = -error;
    if (least < 0) least = -least;
    return error <= least + 2.0;
  endfunction

  // search and lock at one corner and ratio
  task automatic search_case(input real scale, input int n, input bit expect_lock);
    int closed;
    int taken;
    real mean;
    logic [7:0] gear;
    int expected;
    string name;

    cases++;
    corner = scale;
    name = $sformatf("corner %.3f N %0d", scale, n);
    reset_dut();
    set_ratio(n);
    wait_closed(3000, closed);
    check(closed > 0, {name, ": search ends and the loop closes"});
    expected = best_band(n);
    check(acceptable_band(band, n), $sformatf("%s: band %0d (count %.1f), best %0d (count %.1f)",
          name, band, model_count(band, n), expected, model_count(expected, n)));
    if (!expect_lock) return;
    check(cal_fail === 1'b0, {name, ": no cal_fail"});
    wait_locked(2000, taken);
    check(taken >= 0, {name, ": locks"});
    mean_code(64, mean);
    check(mean >= 128.0 && mean <= 895.0, $sformatf("%s: settled code %.1f inside 1/8 to 7/8", name, mean));
    cycles(400);
    read_register(4'hb, gear);
    check(gear == 8'd7, $sformatf("%s: tracking gain reached (gear %0d)", name, gear));
    check(lost === 1'b0 && locked === 1'b1, {name, ": stays locked"});
    $display("search %s: search %0d cycles, band %0d, lock %0d cycles, code %.1f",
             name, closed, band, taken, mean);
  endtask

  logic [7:0] value;
  int taken;
  int closed;
  int start_band;
  int held_code;
  int lowest;
  int highest;
  real mean;
  real gap_period;
  bit  pump_off;
  bit  lost_seen;

  initial begin
    // reset test
    rst_n = 1'bx;
    #1 rst_n = 1'b0;
    #1;
    cases++;
    check(!$isunknown(outputs), $sformatf("outputs known in reset before any clock: %b", outputs));
    check(en_bias === 1'b0 && en_ring === 1'b0 && cp_en === 1'b0 && locked === 1'b0 && lost === 1'b0,
          "blocks and status off in reset");
    cycles(5);
    check(!$isunknown(outputs), "outputs known in reset with the clock running");
    @(negedge ref_clk);
    rst_n = 1'b1;
    cycles(3);
    check(!$isunknown(outputs), "outputs known after reset");
    check(en_bias === 1'b1 && en_ring === 1'b0, "bias on and ring off after reset");
    for (int i = 0; i < 260 && en_ring !== 1'b1; i++) cycles(1);
    check(en_ring === 1'b1, "ring enabled after the bias wait");

    // registers
    cases++;
    read_register(4'h1, value);
    check(value == 8'h08, $sformatf("divider default %h", value));
    write_register(4'h4, 8'h5a);
    write_register(4'h3, 8'h03);
    read_register(4'h4, value);
    check(value == 8'h5a, $sformatf("dac low reads back %h", value));
    read_register(4'h3, value);
    check(value == 8'h03, $sformatf("dac high reads back %h", value));
    write_register(4'h2, 8'h0c);
    read_register(4'h2, value);
    check(value == 8'h0c, $sformatf("band reads back %h", value));

    // search at the corners and ratios
    search_case(1.0, 32, 1'b1);
    search_case(1.0, 28, 1'b1);
    search_case(1.0, 24, 1'b1);
    search_case(0.61, 32, 1'b1);
    search_case(0.61, 28, 1'b1);
    search_case(0.61, 26, 1'b1);
    search_case(0.61, 24, 1'b1);
    search_case(1.64, 32, 1'b1);
    search_case(1.64, 28, 1'b1);
    search_case(1.64, 24, 1'b1);
    search_case(0.61 * 0.92, 32, 1'b1);
    search_case(1.64 * 1.08, 24, 1'b1);
    search_case(1.08, 30, 1'b1);
    search_case(0.92, 25, 1'b1);

    // calibration fails at both ends
    search_case(2.3, 24, 1'b0);
    check(band == 4'd15 && cal_fail === 1'b1, $sformatf("ring too fast: band %0d cal_fail %b", band, cal_fail));
    cycles(1500);
    check(locked === 1'b0, "no lock with the ring too fast");
    search_case(0.4, 32, 1'b0);
    check(band == 4'd0 && cal_fail === 1'b1, $sformatf("ring too slow: band %0d cal_fail %b", band, cal_fail));
    cycles(1500);
    check(locked === 1'b0, "no lock with the ring too slow");

    // stopped reference
    search_case(1.0, 32, 1'b1);
    cases++;
    cycles(200);
    check(locked === 1'b1 && lost === 1'b0, "locked before the reference stops");
    held_code = dac_code();
    gap_start = $realtime + 5.0;
    gap_end = $realtime + 1005.0;
    pump_off = 1'b1;
    lost_seen = 1'b0;
    for (int i = 0; i < 1000 && lost !== 1'b1; i++) #0.1;
    $display("stopped reference: lost %.1f ns after the last reference edge", $realtime - last_ref_rise);
    #(gap_start + 100.0 - $realtime);
    check(lost === 1'b1, "lost within 100 ns of the stop");
    check(cp_en === 1'b0, "pump off within 100 ns of the stop");
    check(locked === 1'b0, "locked drops with the reference");
    for (int i = 0; i < 80; i++) begin
      #10;
      if (cp_en !== 1'b0) pump_off = 1'b0;
      if (dac_code() != held_code) pump_off = 1'b0;
    end
    gap_period = div_period;
    check(pump_off, "pump off and DAC code frozen through the gap");
    check(gap_period > 9.9 && gap_period < 10.1,
          $sformatf("divided period %.3f ns in the gap, pump off", gap_period));
    #(gap_end - $realtime);
    wait_locked(2000, taken);
    check(taken >= 0, "locks again after the reference returns");
    check(lost === 1'b1, "lost stays set until cleared");
    write_register(4'h5, 8'h02);
    cycles(2);
    check(lost === 1'b0, "lost clears by writing one");
    gap_start = NEVER;
    gap_end = NEVER;
    $display("stopped reference: relock %0d cycles after the gap", taken);

    // hold with drift
    cases++;
    cycles(500);
    check(locked === 1'b1, "locked before hold");
    mean_code(64, mean);
    write_register(4'h0, 8'h01);
    drift_ramp(0.004);
    lowest = 1023;
    highest = 0;
    lost_seen = 1'b0;
    for (int i = 0; i < 600; i++) begin
      cycles(1);
      if (dac_code() < lowest) lowest = dac_code();
      if (dac_code() > highest) highest = dac_code();
      if (lost !== 1'b0 || locked !== 1'b1) lost_seen = 1'b1;
    end
    check(!lost_seen, "hold with drift keeps lock and sets no lost");
    check(real'(lowest) >= mean - 1.5 && real'(highest) <= mean + 1.5,
          $sformatf("code frozen in hold: %0d to %0d around %.1f", lowest, highest, mean));
    drift_ramp(0.0);

    // the count criterion stays active in hold
    drift_ramp(0.3);
    for (int i = 0; i < 200 && lost !== 1'b1; i++) cycles(1);
    check(lost === 1'b1, "count mismatch sets lost in hold");
    drift_ramp(0.0);
    write_register(4'h0, 8'h00);

    // top rail
    search_case(1.0, 32, 1'b1);
    cases++;
    cycles(200);
    drift_ramp(0.03);
    highest = 0;
    for (int i = 0; i < 1200; i++) begin
      cycles(1);
      if (dac_code() > highest) highest = dac_code();
    end
    drift_ramp(0.0);
    lowest = 1023;
    for (int i = 0; i < 100; i++) begin
      cycles(1);
      if (dac_code() < lowest) lowest = dac_code();
    end
    check(highest == 1023 && lowest == 1023, $sformatf("code held at the top rail (%0d to %0d)", lowest, highest));
    check(lost === 1'b1, "sampler run sets lost at the top rail");

    // bottom rail
    search_case(1.0, 32, 1'b1);
    cases++;
    cycles(200);
    drift_ramp(-0.03);
    for (int i = 0; i < 1200; i++) cycles(1);
    drift_ramp(0.0);
    highest = 0;
    for (int i = 0; i < 100; i++) begin
      cycles(1);
      if (dac_code() > highest) highest = dac_code();
    end
    check(highest == 0, $sformatf("code held at the bottom rail (highest %0d)", highest));
    check(lost === 1'b1, "sampler run sets lost at the bottom rail");

    // loss of lock starts a new search
    search_case(1.0, 32, 1'b1);
    cases++;
    start_band = band;
    write_register(4'h0, 8'h08);
    cycles(200);
    corner = 1.2;
    for (int i = 0; i < 600 && lost !== 1'b1; i++) cycles(1);
    check(lost === 1'b1, "lost after a 20 % frequency step");
    wait_locked(4000, taken);
    check(taken >= 0, "locks after the new search");
    check(int'(band) > start_band, $sformatf("new search moves from band %0d to %0d", start_band, band));
    check(acceptable_band(band, 32), $sformatf("new band %0d is the nearest", band));
    write_register(4'h0, 8'h00);

    // hold in bypass
    cases++;
    corner = 1.0;
    reset_dut();
    write_register(4'h2, 8'd7);
    write_register(4'h3, 8'd1);
    write_register(4'h4, 8'd44);
    write_register(4'h0, 8'h12);
    band_changes = 0;
    wait_closed(1000, closed);
    check(closed >= 0, "bypass closes the loop");
    check(band == 4'd7, $sformatf("bypass band %0d", band));
    wait_locked(2000, taken);
    check(taken >= 0, "locks in bypass");
    cycles(300);
    mean_code(64, mean);
    write_register(4'h0, 8'h03);
    lowest = 1023;
    highest = 0;
    for (int i = 0; i < 200; i++) begin
      cycles(1);
      if (dac_code() < lowest) lowest = dac_code();
      if (dac_code() > highest) highest = dac_code();
    end
    check(real'(lowest) >= mean - 1.5 && real'(highest) <= mean + 1.5,
          $sformatf("no jump when hold is set in bypass: %0d to %0d around %.1f", lowest, highest, mean));
    check(band == 4'd7 && band_changes == 1, $sformatf("band stays at 7 in bypass (%0d changes)", band_changes));
    write_register(4'h0, 8'h07);
    cycles(3);
    check(dac_code() == 300, $sformatf("open-loop bit selects the DAC register (%0d)", dac_code()));
    write_register(4'h0, 8'h03);
    cycles(3);
    check(dac_code() >= lowest && dac_code() <= highest, "accumulator code returns after open loop");

    // bench-wide monitors
    check(code_wraps == 0, $sformatf("%0d DAC code wraps", code_wraps));
    check(bad_therm == 0, $sformatf("%0d invalid thermometer codes", bad_therm));
    check(unknown_outputs == 0, $sformatf("%0d cycles with an unknown output", unknown_outputs));

    $display("cases = %0d", cases);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1);
    $finish(0);
  end

endmodule
