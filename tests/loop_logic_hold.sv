`timescale 1ns/1ps

module loop_logic_hold;
  logic clk = 0, rst_n = 0, close = 0, bb = 1, walk = 0;
  logic [14:0] therm;
  logic [5:0] bin;
  logic [9:0] code;
  logic [2:0] gear;

  loop_logic #(.PRESET(517), .HOLD_STATE(1), .ACCUMULATOR(517 * 64 + 40), .RESIDUE(30), .GEAR(7),
               .LAST_BB(0)) dut (.*);

  always #5 clk = !clk;

  initial begin
    #2 rst_n = 1;
    repeat (4) @(posedge clk);
    #1 $display("held %0d %0d %0d %0d", $countones(therm), bin, dut.path.accumulator, gear);
    #2 close = 1;
    @(posedge clk);
    #1 $display("first %0d %0d %0d %0d", $countones(therm) * 64 + bin, dut.path.accumulator,
                dut.path.residue, gear);
    @(posedge clk);
    #1 $display("second %0d %0d %0d", code, dut.path.accumulator, dut.path.residue);
    $finish;
  end
endmodule
