`timescale 1ns/1ps

module loop_logic_close;
  logic clk = 0, rst_n = 1, close = 0, bb = 0, walk = 0;
  logic [14:0] therm;
  logic [5:0] bin;
  logic [9:0] code;
  logic [2:0] gear;
  int file;
  int value;

  loop_logic #(.PRESET(527)) dut (.*);

  always #5 clk = !clk;

  // one decision a line, set 2 ns after a clock as the sampler's output settles
  initial begin
    string path;
    if (!$value$plusargs("sequence=%s", path)) $fatal(1, "no +sequence= file");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open %s", path);
    #1 rst_n = 0;
    #1 rst_n = 1;
    repeat (3) @(posedge clk);
    #3 close = 1;
    while ($fscanf(file, "%d\n", value) == 1) begin
      @(posedge clk);
      #1 $display("%0d %0d %0d", code, gear, dut.path.accumulator);
      #1 bb = value[0];
    end
    $finish;
  end
endmodule
