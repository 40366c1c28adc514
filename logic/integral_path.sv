`timescale 1ns/1ps

module integral_path (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        run,
    input  logic        hold,
    input  logic        restart,
    input  logic        bb,
    input  logic        load,
    input  logic [9:0]  load_code,
    input  logic        open_loop,
    input  logic [9:0]  open_code,
    output logic [14:0] therm,
    output logic [5:0]  bin,
    output logic [9:0]  code,
    output logic [2:0]  gear,
    output logic        tracking,
    output logic        rail_low,
    output logic        rail_high
);

  // accumulator is 10.6 fixed point, gear 0 steps 4 LSB and gear 7 steps 1/32 LSB
  localparam logic [15:0] TOP = 16'hFFC0;
  localparam logic [15:0] MID_CODE = 16'h8000;
  localparam logic [2:0] TRACK_GEAR = 3'd7;
  localparam logic [16:0] ACQUIRE_STEP = 17'd256;

  logic [15:0] accumulator;
  logic [15:0] accumulator_next;
  logic [5:0]  residue;
  logic        last_bb;
  logic        primed;

  logic        integrate;
  logic        reversal;
  logic [2:0]  gear_next;
  logic [16:0] step;
  logic [16:0] raised;
  logic [16:0] lowered;
  logic [15:0] raised_clamped;
  logic [15:0] lowered_clamped;
  logic [6:0]  modulator_sum;
  logic [9:0]  modulated;
  logic [9:0]  code_next;

  assign integrate = run && !hold;
  assign reversal  = integrate && primed && (bb != last_bb);
  assign step      = ACQUIRE_STEP >> gear;
  assign raised    = {1'b0, accumulator} + step;
  assign lowered   = {1'b0, accumulator} - step;
  assign raised_clamped  = (raised > {1'b0, TOP}) ? TOP : raised[15:0];
  assign lowered_clamped = lowered[16] ? 16'h0000 : lowered[15:0];

  // saturating update, hold wins over load
  always_comb begin
    accumulator_next = accumulator;
    if (hold) begin
      accumulator_next = accumulator;
    end else if (load) begin
      accumulator_next = {load_code, 6'b0};
    end else if (run) begin
      accumulator_next = bb ? raised_clamped : lowered_clamped;
    end
  end

  // halve the gain at each sign reversal
  always_comb begin
    gear_next = gear;
    if (restart) begin
      gear_next = 3'd0;
    end else if (reversal && gear != TRACK_GEAR) begin
      gear_next = gear + 3'd1;
    end
  end

  // first-order modulator on the fraction
  // The carry can't lift code 1023 to 1024 because the accumulator stops at 0xFFC0, where the
  // fraction is zero.
  assign modulator_sum = {1'b0, residue} + {1'b0, accumulator[5:0]};
  assign modulated = accumulator[15:6] + {9'b0, modulator_sum[6]};
  assign code_next = open_loop ? open_code : modulated;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      accumulator <= MID_CODE;
      residue     <= 6'd0;
      last_bb     <= 1'b0;
      primed      <= 1'b0;
      gear        <= 3'd0;
      tracking    <= 1'b0;
      rail_low    <= 1'b0;
      rail_high   <= 1'b0;
      code        <= MID_CODE[15:6];
      therm       <= 15'h00ff;
      bin         <= 6'd0;
    end else begin
      accumulator <= accumulator_next;
      residue     <= modulator_sum[5:0];
      last_bb     <= bb;
      primed      <= integrate && !restart;
      gear        <= gear_next;
      tracking    <= gear_next == TRACK_GEAR;
      rail_low    <= accumulator_next == 16'h0000;
      rail_high   <= accumulator_next == TOP;
      code        <= code_next;
      for (int i = 0; i < 15; i++) begin
        therm[i] <= 32'(i) < 32'(code_next[9:6]);
      end
      bin         <= code_next[5:0];
    end
  end

endmodule
