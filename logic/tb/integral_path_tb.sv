`timescale 1ns/1ps

module integral_path_tb;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        run = 1'b0;
  logic        hold = 1'b0;
  logic        restart = 1'b0;
  logic        bb = 1'b0;
  logic        load = 1'b0;
  logic [9:0]  load_code = 10'd0;
  logic        open_loop = 1'b0;
  logic [9:0]  open_code = 10'd0;
  logic [14:0] therm;
  logic [5:0]  bin;
  logic [9:0]  code;
  logic [2:0]  gear;
  logic        tracking;
  logic        rail_low;
  logic        rail_high;

  // Icarus reports every concatenation as unknown in $isunknown, so the outputs are gathered here
  logic [36:0] outputs;
  assign outputs = {therm, bin, code, gear, tracking, rail_low, rail_high};

  int passed = 0;
  int failed = 0;

  integral_path dut (.*);

  always #5 clk = ~clk;

  task automatic check(input bit ok, input string what);
    if (ok) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL at %0d ns: %s", $time, what);
    end
  endtask

  // inputs change 1 ns after the rising edge
  task automatic cycles(input int count);
    repeat (count) @(posedge clk);
    #1;
  endtask

  function automatic logic [15:0] accumulator();
    return dut.accumulator;
  endfunction

  // the loop is stopped for the preset so the code can be read back exactly
  task automatic preset(input logic [9:0] value);
    logic running;
    running = run;
    run = 1'b0;
    load = 1'b1;
    load_code = value;
    cycles(1);
    load = 1'b0;
    cycles(1);
    run = running;
  endtask

  task automatic reach_tracking();
    restart = 1'b1;
    cycles(1);
    restart = 1'b0;
    for (int i = 0; i < 9; i++) begin
      bb = ~bb;
      cycles(1);
    end
  endtask

  // outputs move only on a rising clock edge
  realtime last_edge = 0.0;
  int off_edge_changes = 0;
  always @(posedge clk) last_edge = $realtime;
  always @(therm or bin or code) begin
    if (rst_n && $realtime != last_edge) off_edge_changes++;
  end

  // gear moves by one step or back to acquisition
  logic [2:0] previous_gear = 3'd0;
  int gear_jumps = 0;
  always @(posedge clk) begin
    #0.5;
    if (rst_n && gear != previous_gear && gear != previous_gear + 3'd1 && gear != 3'd0) begin
      gear_jumps++;
    end
    previous_gear = gear;
  end

  int sum;
  int lowest;
  int highest;
  logic [15:0] start_value;
  logic [15:0] end_value;
  logic [2:0]  gear_before;

  initial begin
    // reset
    #1 rst_n = 1'b0;
    #1;
    check(!$isunknown(outputs),
          "unknown output in reset");
    check(code == 10'd512 && therm == 15'h00ff && bin == 6'd0 && gear == 3'd0,
          $sformatf("reset values code %0d therm %h gear %0d", code, therm, gear));
    cycles(3);
    check(!$isunknown(outputs),
          "unknown output with clock in reset");
    #2 rst_n = 1'b1;
    cycles(2);
    check(!$isunknown(outputs),
          "unknown output after reset");

    // load presets
    preset(10'd100);
    check(accumulator() == 16'(100 * 64), $sformatf("load sets %h", accumulator()));
    check(code == 10'd100, $sformatf("preset code %0d", code));

    // stopped loop does not integrate
    bb = 1'b1;
    start_value = accumulator();
    cycles(10);
    check(accumulator() == start_value, "accumulator moves with run low");

    // direction and acquisition gain
    run = 1'b1;
    bb = 1'b1;
    start_value = accumulator();
    cycles(10);
    check(accumulator() == start_value + 16'(10 * 256),
          $sformatf("bb high raises 4 LSB a cycle (%0d)", int'(accumulator()) - int'(start_value)));
    check(gear == 3'd0, "no gear shift without a reversal");
    cycles(1);
    check(code == 10'd140, $sformatf("code follows accumulator (%0d)", code));
    start_value = accumulator();
    bb = 1'b0;
    cycles(1);
    check(accumulator() == start_value - 16'd256, "bb low lowers 4 LSB");
    check(gear == 3'd1, $sformatf("first reversal halves the gain (gear %0d)", gear));

    // gear shift, one halving per reversal
    for (int g = 1; g < 8; g++) begin
      start_value = accumulator();
      gear_before = gear;
      bb = ~bb;
      cycles(1);
      end_value = accumulator();
      check(gear_before == 3'(g), $sformatf("gear %0d before reversal %0d", gear_before, g));
      check(int'(end_value) - int'(start_value) == (bb ? 1 : -1) * (256 >> g),
            $sformatf("gear %0d step %0d", g, int'(end_value) - int'(start_value)));
      check(gear == 3'((g < 7) ? g + 1 : 7), $sformatf("gear %0d after reversal %0d", gear, g));
    end
    check(tracking, "tracking flag at gear 7");

    // tracking gain
    bb = 1'b1;
    cycles(1);
    start_value = accumulator();
    cycles(64);
    check(accumulator() == start_value + 16'd128,
          $sformatf("tracking gain 1/32 LSB (%0d in 64 cycles)", int'(accumulator()) - int'(start_value)));
    check(gear == 3'd7, "tracking gear stays");

    // restart returns to acquisition
    restart = 1'b1;
    cycles(1);
    restart = 1'b0;
    check(gear == 3'd0 && !tracking, "restart returns to gear 0");
    start_value = accumulator();
    cycles(1);
    check(accumulator() == start_value + 16'd256, "acquisition gain after restart");

    // top rail from an odd fraction
    reach_tracking();
    preset(10'd1010);
    bb = 1'b1;
    cycles(3);
    check(accumulator() == 16'(1010 * 64 + 6), $sformatf("fraction below the top %h", accumulator()));
    restart = 1'b1;
    cycles(1);
    restart = 1'b0;
    lowest = 1023;
    for (int i = 0; i < 80; i++) begin
      cycles(1);
      if (i > 8 && code < lowest) lowest = code;
      check(code >= 10'd1000, $sformatf("code %0d near the top rail", code));
    end
    check(accumulator() == 16'hffc0, $sformatf("top rail at 0xFFC0 (%h)", accumulator()));
    check(lowest == 1023, $sformatf("code at top rail is 1023 (lowest %0d)", lowest));
    check(rail_high && !rail_low, "top rail flag");

    // bottom rail
    preset(10'd10);
    bb = 1'b0;
    highest = 0;
    for (int i = 0; i < 80; i++) begin
      cycles(1);
      if (i > 8 && code > highest) highest = code;
      check(code <= 10'd10, $sformatf("code %0d near the bottom rail", code));
    end
    check(accumulator() == 16'h0000, $sformatf("bottom rail at 0 (%h)", accumulator()));
    check(highest == 0, $sformatf("code at bottom rail is 0 (highest %0d)", highest));
    check(rail_low && !rail_high, "bottom rail flag");

    // modulator mean equals the fraction
    for (int f = 2; f < 64; f += 20) begin
      reach_tracking();
      preset(10'd300);
      bb = 1'b1;
      cycles(f / 2);
      hold = 1'b1;
      cycles(2);
      check(accumulator() == 16'(300 * 64 + f), $sformatf("fraction %0d set", f));
      sum = 0;
      lowest = 1023;
      highest = 0;
      for (int i = 0; i < 64; i++) begin
        cycles(1);
        sum += code;
        if (code < lowest) lowest = code;
        if (code > highest) highest = code;
      end
      check(sum == 64 * 300 + f, $sformatf("modulator mean %0d/64 for fraction %0d", sum - 64 * 300, f));
      check(lowest == 300 && highest == 301, $sformatf("modulator codes %0d to %0d", lowest, highest));
      hold = 1'b0;
    end

    // hold freezes, also against load
    preset(10'd600);
    hold = 1'b1;
    start_value = accumulator();
    gear_before = gear;
    for (int i = 0; i < 100; i++) begin
      bb = $urandom(i) % 2;
      load = (i == 50);
      load_code = 10'd5;
      cycles(1);
    end
    load = 1'b0;
    check(accumulator() == start_value, "hold freezes the accumulator");
    check(gear == gear_before, "hold freezes the gear");
    check(code == 10'd600, $sformatf("code held at 600 (%0d)", code));
    hold = 1'b0;

    // open loop selects the register code
    hold = 1'b1;
    open_loop = 1'b1;
    open_code = 10'd777;
    cycles(1);
    check(code == 10'd777 && therm == 15'h0fff && bin == 6'd9,
          $sformatf("open-loop code %0d therm %h bin %0d", code, therm, bin));
    check(accumulator() == start_value, "open loop leaves the accumulator");
    open_loop = 1'b0;
    cycles(1);
    check(code == 10'd600, "closed again returns to the accumulator");
    hold = 1'b0;

    // thermometer decoding
    run = 1'b0;
    for (int m = 0; m < 16; m++) begin
      preset(10'(m * 64 + 37));
      check(therm == 15'((1 << m) - 1) && bin == 6'd37 && code == 10'(m * 64 + 37),
            $sformatf("msb %0d gives therm %b bin %0d", m, therm, bin));
    end

    check(off_edge_changes == 0, $sformatf("%0d output changes off the clock edge", off_edge_changes));
    check(gear_jumps == 0, $sformatf("%0d gear jumps", gear_jumps));

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1);
    $finish(0);
  end

endmodule
