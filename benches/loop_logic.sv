`timescale 1ns/1ps

module loop_logic #(
    parameter int PRESET = 512,
    parameter int HOLD_STATE = 0,
    parameter int ACCUMULATOR = 32768,
    parameter int RESIDUE = 0,
    parameter int GEAR = 0,
    parameter int LAST_BB = 0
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
  logic        closed;
  logic [14:0] path_therm;
  logic [5:0]  path_bin;
  logic        tracking;
  logic        rail_low;
  logic        rail_high;
  logic        toggle;
  logic        held;
  integer      trace;

  // the preset is driven here until the first clock edge loads it into the accumulator
  // while walk is high an alternating sign halves the gain every clock, and load holds the code
  integral_path path (
      .clk(clk), .rst_n(rst_n), .run(started && (close || walk)), .hold(1'b0), .restart(1'b0),
      .bb(close ? bb : toggle), .load(!close), .load_code(10'(PRESET)), .open_loop(!started),
      .open_code(10'(PRESET)),
      .therm(path_therm), .bin(path_bin), .code(code), .gear(gear), .tracking(tracking),
      .rail_low(rail_low), .rail_high(rail_high));

  // a run started from another run's state holds that state until the loop closes, and the DAC
  // keeps the preset code until the first clock edge after close, where the held state steps
  initial
    if (HOLD_STATE != 0) begin
      force path.accumulator = 16'(ACCUMULATOR);
      force path.residue = 6'(RESIDUE);
      force path.gear = 3'(GEAR);
      force path.last_bb = 1'(LAST_BB);
      force path.primed = 1'b1;
    end

  always @(posedge close)
    if (HOLD_STATE != 0) begin
      release path.accumulator;
      release path.residue;
      release path.gear;
      release path.last_bb;
      release path.primed;
    end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      started <= 1'b0;
      closed  <= 1'b0;
      toggle  <= 1'b0;
    end else begin
      started <= 1'b1;
      closed  <= close;
      toggle  <= !toggle;
    end

  assign held = HOLD_STATE != 0 && !closed;

  always_comb
    for (int i = 0; i < 15; i++) therm[i] = started && !held ? path_therm[i] : (i < PRESET / 64);
  assign bin = started && !held ? path_bin : 6'(PRESET % 64);

  // state after every clock edge, for a later run to start from
  initial trace = $fopen("logic_state.txt", "w");

  always @(posedge clk)
    $fstrobe(trace, "%0.4f %0d %0d %0d %0d %0d %0d", $realtime, path.accumulator, path.residue,
             path.gear, path.last_bb, code, bb);

  always @(negedge clk) $fflush(trace);
endmodule
