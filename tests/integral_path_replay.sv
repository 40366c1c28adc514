`timescale 1ns/1ps

module integral_path_replay;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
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

  integral_path dut (.*);

  always #5 clk = ~clk;

  // one line of inputs a cycle, applied 1 ns after a rising edge and read 1 ns after the next
  initial begin
    int file;
    int fields;
    int values[8];
    string path;
    if (!$value$plusargs("sequence=%s", path)) $fatal(1, "no +sequence= file");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open %s", path);
    #12 rst_n = 1'b1;
    @(posedge clk);
    #1;
    while (!$feof(file)) begin
      fields = $fscanf(file, "%d %d %d %d %d %d %d %d\n", values[0], values[1], values[2],
                       values[3], values[4], values[5], values[6], values[7]);
      if (fields != 8) $fatal(1, "sequence line with %0d fields", fields);
      {run, hold, restart, bb, load} = {values[0][0], values[1][0], values[2][0], values[3][0],
                                        values[4][0]};
      load_code = values[5][9:0];
      open_loop = values[6][0];
      open_code = values[7][9:0];
      @(posedge clk);
      #1;
      $display("%0d %0d %0d %0d %0d %0d %0d %0d", code, gear, rail_low, rail_high, tracking,
               therm, bin, dut.accumulator);
    end
    $finish;
  end

endmodule
