`timescale 1ns/1ps

module loop_logic #(
    parameter int PRESET = 512
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        close,
    input  logic        bb,
    input  logic        walk,
    output logic [14:0] therm,
    output logic [5:0]  bin,
    output logic [9:0]  code,
    output logic [2:0]  gear
);

  logic        started;
  logic [14:0] path_therm;
  logic [5:0]  path_bin;
  logic        tracking;
  logic        rail_low;
  logic        rail_high;
  logic        toggle;

  // the preset is driven here until the first clock edge loads it into the accumulator
  // while walk is high an alternating sign halves the gain every clock, and load holds the code
  integral_path path (
      .clk(clk), .rst_n(rst_n), .run(started && (close || walk)), .hold(1'b0), .restart(1'b0),
      .bb(close ? bb : toggle), .load(!close), .load_code(10'(PRESET)), .open_loop(!started),
      .open_code(10'(PRESET)),
      .therm(path_therm), .bin(path_bin), .code(code), .gear(gear), .tracking(tracking),
      .rail_low(rail_low), .rail_high(rail_high));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      started <= 1'b0;
      toggle  <= 1'b0;
    end else begin
      started <= 1'b1;
      toggle  <= !toggle;
    end

  always_comb
    for (int i = 0; i < 15; i++) therm[i] = started ? path_therm[i] : (i < PRESET / 64);
  assign bin = started ? path_bin : 6'(PRESET % 64);
endmodule
