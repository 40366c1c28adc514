`timescale 1ns/1ps

module pll_ctrl (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        div_clk,
    input  logic        bb,
    output logic [3:0]  band,
    output logic [14:0] therm,
    output logic [5:0]  bin,
    output logic [3:0]  p,
    output logic [1:0]  s,
    output logic        cp_en,
    output logic        en_bias,
    output logic        en_ring,
    output logic        locked,
    output logic        lost,
    output logic        cal_fail,
    input  logic [3:0]  reg_addr,
    input  logic [7:0]  reg_wdata,
    input  logic        reg_we,
    output logic [7:0]  reg_rdata
);

  localparam logic [7:0] BIAS_CYCLES    = 8'd200;
  localparam logic [7:0] SETTLE_CYCLES  = 8'd16;
  localparam logic [8:0] SEARCH_WINDOW  = 9'd256;
  localparam logic [8:0] LOCK_WINDOW    = 9'd64;
  localparam logic [6:0] READ_TIMEOUT   = 7'd64;
  localparam logic [6:0] READ_MIN_WAIT  = 7'd4;
  localparam logic [9:0] SEARCH_TARGET  = 10'd256;
  localparam logic [9:0] CAL_TOLERANCE  = 10'd24;
  localparam logic [9:0] LOCK_TARGET    = 10'd64;
  localparam logic [8:0] RUN_LIMIT      = 9'd256;
  localparam logic [5:0] BALANCE_LOW    = 6'd8;
  localparam logic [5:0] BALANCE_HIGH   = 6'd24;
  localparam logic [9:0] RAIL_MARGIN    = 10'd16;
  localparam logic [2:0] MISSING_CYCLES = 3'd4;

  localparam logic [3:0] ADDR_CONTROL   = 4'h0;
  localparam logic [3:0] ADDR_DIVIDER   = 4'h1;
  localparam logic [3:0] ADDR_BAND      = 4'h2;
  localparam logic [3:0] ADDR_DAC_HIGH  = 4'h3;
  localparam logic [3:0] ADDR_DAC_LOW   = 4'h4;
  localparam logic [3:0] ADDR_STATUS    = 4'h5;
  localparam logic [3:0] ADDR_STATE     = 4'h6;
  localparam logic [3:0] ADDR_COUNT_HIGH = 4'h7;
  localparam logic [3:0] ADDR_COUNT_LOW = 4'h8;
  localparam logic [3:0] ADDR_CODE_HIGH = 4'h9;
  localparam logic [3:0] ADDR_CODE_LOW  = 4'hA;
  localparam logic [3:0] ADDR_GEAR      = 4'hB;

  typedef enum logic [2:0] {
    BIAS    = 3'd0,
    START   = 3'd1,
    SETTLE  = 3'd2,
    MEASURE = 3'd3,
    LOOP    = 3'd4
  } state_t;

  typedef enum logic [1:0] {
    METER_IDLE  = 2'd0,
    METER_OPEN  = 2'd1,
    METER_CLOSE = 2'd2
  } meter_state_t;

  // reset synchronisers, asynchronous assertion
  logic [1:0] ref_reset_sync;
  logic [1:0] div_reset_sync;
  logic       ref_rst_n;
  logic       div_rst_n;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) ref_reset_sync <= 2'b00;
    else        ref_reset_sync <= {ref_reset_sync[0], 1'b1};
  end

  always_ff @(posedge div_clk or negedge rst_n) begin
    if (!rst_n) div_reset_sync <= 2'b00;
    else        div_reset_sync <= {div_reset_sync[0], 1'b1};
  end

  assign ref_rst_n = ref_reset_sync[1];
  assign div_rst_n = div_reset_sync[1];

  // registers
  logic       hold_bit;
  logic       bypass_bit;
  logic       open_loop_bit;
  logic       relock_bit;
  logic [3:0] band_setting;
  logic [9:0] dac_setting;
  logic       start_request;
  logic       clear_lost;

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      hold_bit      <= 1'b0;
      bypass_bit    <= 1'b0;
      open_loop_bit <= 1'b0;
      relock_bit    <= 1'b0;
      p             <= 4'd8;
      s             <= 2'd0;
      band_setting  <= 4'd8;
      dac_setting   <= 10'd512;
      start_request <= 1'b0;
      clear_lost    <= 1'b0;
    end else begin
      start_request <= 1'b0;
      clear_lost    <= 1'b0;
      if (reg_we) begin
        case (reg_addr)
          ADDR_CONTROL: begin
            hold_bit      <= reg_wdata[0];
            bypass_bit    <= reg_wdata[1];
            open_loop_bit <= reg_wdata[2];
            relock_bit    <= reg_wdata[3];
            start_request <= reg_wdata[4];
          end
          ADDR_DIVIDER: begin
            p <= reg_wdata[3:0];
            s <= reg_wdata[5:4];
          end
          ADDR_BAND:     band_setting <= reg_wdata[3:0];
          ADDR_DAC_HIGH: dac_setting[9:8] <= reg_wdata[1:0];
          ADDR_DAC_LOW:  dac_setting[7:0] <= reg_wdata;
          ADDR_STATUS:   clear_lost <= reg_wdata[1];
          default: ;
        endcase
      end
    end
  end

  // count window, opened and closed on the falling reference edge
  // The window enable and the reference toggle leave on the falling edge, so in lock they reach the
  // div_clk synchronisers half a period away from the rising div_clk edge.
  meter_state_t meter_state;
  logic         meter_start;
  logic         meter_abort;
  logic [8:0]   meter_length;
  logic [8:0]   meter_timer;
  logic [6:0]   read_timer;
  logic         meter_done;
  logic [9:0]   meter_count;
  logic         window_open;
  logic         window_enable;
  logic         ref_toggle;
  logic [1:0]   ack_sync;
  logic         ack_seen;
  logic [9:0]   div_count;
  logic         counting;

  always_ff @(negedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      window_enable <= 1'b0;
      ref_toggle    <= 1'b0;
    end else begin
      window_enable <= window_open;
      ref_toggle    <= !ref_toggle;
    end
  end

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      meter_state <= METER_IDLE;
      meter_timer <= 9'd0;
      read_timer  <= 7'd0;
      meter_done  <= 1'b0;
      meter_count <= 10'd0;
      window_open <= 1'b0;
      ack_sync    <= 2'b00;
      ack_seen    <= 1'b0;
    end else begin
      ack_sync   <= {ack_sync[0], counting};
      meter_done <= 1'b0;
      case (meter_state)
        METER_IDLE: begin
          if (meter_start) begin
            window_open <= 1'b1;
            meter_timer <= meter_length - 9'd1;
            ack_seen    <= 1'b0;
            meter_state <= METER_OPEN;
          end
        end
        METER_OPEN: begin
          if (ack_sync[1]) ack_seen <= 1'b1;
          if (meter_timer == 9'd0 || meter_abort) begin
            window_open <= 1'b0;
            read_timer  <= READ_TIMEOUT;
            meter_state <= METER_CLOSE;
          end else begin
            meter_timer <= meter_timer - 9'd1;
          end
        end
        default: begin
          // the count is stable once the acknowledge has fallen, a dead div_clk reads as zero
          if (ack_sync[1]) ack_seen <= 1'b1;
          read_timer <= read_timer - 7'd1;
          if ((!ack_sync[1] && read_timer <= READ_TIMEOUT - READ_MIN_WAIT) || read_timer == 7'd0) begin
            meter_count <= (ack_seen || ack_sync[1]) ? div_count : 10'd0;
            meter_done  <= 1'b1;
            meter_state <= METER_IDLE;
          end
        end
      endcase
    end
  end

  // div_clk domain: edge count and reference monitor
  logic [1:0] enable_sync;
  logic [2:0] toggle_sync;
  logic [1:0] monitor_sync;
  logic [2:0] quiet_cycles;
  logic [2:0] quiet_next;
  logic       ref_missing;
  logic       monitor_enable;

  assign quiet_next = (!monitor_sync[1] || (toggle_sync[2] != toggle_sync[1])) ? 3'd0 :
                      (quiet_cycles == MISSING_CYCLES) ? MISSING_CYCLES : quiet_cycles + 3'd1;

  always_ff @(posedge div_clk or negedge div_rst_n) begin
    if (!div_rst_n) begin
      enable_sync  <= 2'b00;
      counting     <= 1'b0;
      div_count    <= 10'd0;
      toggle_sync  <= 3'b000;
      monitor_sync <= 2'b00;
      quiet_cycles <= 3'd0;
      ref_missing  <= 1'b0;
    end else begin
      enable_sync <= {enable_sync[0], window_enable};
      counting    <= enable_sync[1];
      if (enable_sync[1] && !counting) begin
        div_count <= 10'd1;
      end else if (enable_sync[1] && div_count != 10'h3ff) begin
        div_count <= div_count + 10'd1;
      end

      toggle_sync  <= {toggle_sync[1:0], ref_toggle};
      monitor_sync <= {monitor_sync[0], monitor_enable};
      quiet_cycles <= quiet_next;
      ref_missing  <= quiet_next == MISSING_CYCLES;
    end
  end

  // sequencer
  state_t     state;
  logic [7:0] timer;
  logic [2:0] step;
  logic [3:0] search_band;
  logic [3:0] base_band;
  logic [9:0] base_count;
  logic [9:0] rejected_count;
  logic       bypass_mode;
  logic       load_pulse;
  logic [9:0] load_value;
  logic       restart_gear;
  logic       loop_closed;
  logic       locked_state;
  logic       lost_state;
  logic [1:0] missing_sync;
  logic       lose_lock;
  logic       missing_seen;
  logic       hold_seen;

  // search arithmetic
  logic [1:0] bit_index;
  logic       keep_bit;
  logic [3:0] trial_result;
  logic [3:0] neighbour_band;
  logic [9:0] faster_count;
  logic [9:0] slower_count;
  logic [3:0] faster_band;
  logic [9:0] faster_error;
  logic [9:0] slower_error;
  logic [3:0] final_band;
  logic [9:0] final_count;
  logic [9:0] final_error;

  function automatic logic [9:0] distance(input logic [9:0] a, input logic [9:0] b);
    return (a > b) ? a - b : b - a;
  endfunction

  assign missing_seen   = missing_sync[1];
  assign bit_index      = 2'd3 - step[1:0];
  assign keep_bit       = meter_count > SEARCH_TARGET;
  assign trial_result   = keep_bit ? search_band : (search_band & ~(4'b0001 << bit_index));
  assign neighbour_band = (trial_result == 4'd0 || trial_result == 4'd15) ? trial_result : trial_result + 4'd1;

  // band 0 has no count of its own from the trials, so its fifth window counts band 0 itself
  always_comb begin
    if (base_band == 4'd15) begin
      faster_band  = 4'd15;
      faster_count = meter_count;
      slower_count = meter_count;
    end else if (base_band == 4'd0) begin
      faster_band  = 4'd0;
      faster_count = meter_count;
      slower_count = rejected_count;
    end else begin
      faster_band  = base_band;
      faster_count = base_count;
      slower_count = meter_count;
    end
    faster_error = distance(faster_count, SEARCH_TARGET);
    slower_error = distance(slower_count, SEARCH_TARGET);
    if (faster_error <= slower_error || base_band == 4'd15) begin
      final_band  = faster_band;
      final_count = faster_count;
    end else begin
      final_band  = faster_band + 4'd1;
      final_count = slower_count;
    end
    final_error = distance(final_count, SEARCH_TARGET);
  end

  // lock detector
  logic [4:0] balance_timer;
  logic [5:0] balance_ones;
  logic [5:0] balance_total;
  logic       balanced;
  logic [8:0] run_length;
  logic       last_bb;
  logic       count_match;
  logic       count_mismatch;
  logic       clear_of_rails;
  logic [9:0] code;
  logic [2:0] gear;
  logic       tracking;
  logic       rail_low;
  logic       rail_high;

  assign balance_total  = balance_ones + {5'd0, bb};
  assign count_match    = distance(meter_count, LOCK_TARGET) <= 10'd1;
  assign count_mismatch = !count_match;
  assign clear_of_rails = code >= RAIL_MARGIN && code <= 10'd1023 - RAIL_MARGIN;

  always_comb begin
    lose_lock = 1'b0;
    if (state == LOOP) begin
      if (missing_seen) lose_lock = 1'b1;
      if (locked_state && meter_done && count_mismatch) lose_lock = 1'b1;
      if (locked_state && run_length >= RUN_LIMIT) lose_lock = 1'b1;
    end
  end

  assign meter_start  = (state == SETTLE && timer == 8'd0 && !bypass_mode && step != 3'd5) ||
                        (state == LOOP && !lose_lock);
  assign meter_abort  = state == START;
  assign meter_length = (state == LOOP) ? LOCK_WINDOW : SEARCH_WINDOW;

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      state          <= BIAS;
      timer          <= BIAS_CYCLES - 8'd1;
      step           <= 3'd0;
      search_band    <= 4'd8;
      base_band      <= 4'd0;
      base_count     <= 10'd0;
      rejected_count <= 10'd0;
      bypass_mode    <= 1'b0;
      load_pulse     <= 1'b0;
      load_value     <= 10'd512;
      restart_gear   <= 1'b0;
      loop_closed    <= 1'b0;
      locked_state   <= 1'b0;
      lost_state     <= 1'b0;
      cal_fail       <= 1'b0;
      missing_sync   <= 2'b00;
      en_bias        <= 1'b0;
      en_ring        <= 1'b0;
      band           <= 4'd8;
      balance_timer  <= 5'd0;
      balance_ones   <= 6'd0;
      balanced       <= 1'b0;
      run_length     <= 9'd0;
      last_bb        <= 1'b0;
      hold_seen      <= 1'b0;
    end else begin
      load_pulse   <= 1'b0;
      restart_gear <= 1'b0;
      missing_sync <= {missing_sync[0], ref_missing};
      en_bias      <= 1'b1;
      if (clear_lost) lost_state <= 1'b0;

      case (state)
        BIAS: begin
          if (timer == 8'd0) state <= START;
          else timer <= timer - 8'd1;
        end

        START: begin
          en_ring      <= 1'b1;
          loop_closed  <= 1'b0;
          locked_state <= 1'b0;
          cal_fail     <= 1'b0;
          bypass_mode  <= bypass_bit;
          step         <= 3'd0;
          search_band  <= 4'b1000;
          load_pulse   <= 1'b1;
          load_value   <= bypass_bit ? dac_setting : 10'd512;
          timer        <= SETTLE_CYCLES - 8'd1;
          state        <= SETTLE;
        end

        // an aborted window must finish before the next one opens
        SETTLE: begin
          if (timer != 8'd0) begin
            timer <= timer - 8'd1;
          end else if (meter_state == METER_IDLE) begin
            if (bypass_mode || step == 3'd5) begin
              loop_closed  <= 1'b1;
              restart_gear <= 1'b1;
              state        <= LOOP;
            end else begin
              state <= MEASURE;
            end
          end
        end

        MEASURE: begin
          if (meter_done) begin
            timer <= SETTLE_CYCLES - 8'd1;
            if (step != 3'd4) begin
              if (keep_bit) base_count <= meter_count;
              else rejected_count <= meter_count;
              if (step == 3'd3) begin
                base_band   <= trial_result;
                search_band <= neighbour_band;
              end else begin
                search_band <= trial_result | (4'b0100 >> step[1:0]);
              end
              step  <= step + 3'd1;
              state <= SETTLE;
            end else begin
              search_band <= final_band;
              cal_fail    <= (final_band == 4'd0 || final_band == 4'd15) && final_error > CAL_TOLERANCE;
              step        <= 3'd5;
              state       <= SETTLE;
            end
          end
        end

        default: begin
          if (!locked_state && meter_done && count_match && balanced && clear_of_rails &&
              !missing_seen) begin
            locked_state <= 1'b1;
          end
          if (lose_lock) begin
            locked_state <= 1'b0;
            lost_state   <= 1'b1;
            restart_gear <= 1'b1;
            if (relock_bit) state <= START;
          end
        end
      endcase

      if (start_request && state != BIAS) state <= START;

      // leaving hold restarts the gain, because the ring may have drifted by more than the
      // tracking gear can follow within the sampler-run limit
      hold_seen <= hold_bit;
      if (state == LOOP && hold_seen && !hold_bit) restart_gear <= 1'b1;

      // sampler balance and run length
      if (state == LOOP) begin
        balance_timer <= balance_timer + 5'd1;
        balance_ones  <= (balance_timer == 5'd31) ? 6'd0 : balance_total;
        if (balance_timer == 5'd31) balanced <= balance_total >= BALANCE_LOW && balance_total <= BALANCE_HIGH;
        if (bb != last_bb || hold_bit) run_length <= 9'd1;
        else if (run_length != RUN_LIMIT) run_length <= run_length + 9'd1;
      end else begin
        balance_timer <= 5'd0;
        balance_ones  <= 6'd0;
        balanced      <= 1'b0;
        run_length    <= 9'd0;
      end
      last_bb <= bb;

      band <= bypass_mode ? band_setting : search_band;
    end
  end

  assign monitor_enable = loop_closed;

  // pump off and lost straight from the div_clk domain, because the reference may have stopped
  assign cp_en  = loop_closed && !ref_missing;
  assign lost   = lost_state || ref_missing;
  assign locked = locked_state && !ref_missing;

  integral_path integral (
      .clk       (ref_clk),
      .rst_n     (ref_rst_n),
      .run       (state == LOOP),
      .hold      (hold_bit || missing_seen),
      .restart   (restart_gear),
      .bb        (bb),
      .load      (load_pulse),
      .load_code (load_value),
      .open_loop (open_loop_bit),
      .open_code (dac_setting),
      .therm     (therm),
      .bin       (bin),
      .code      (code),
      .gear      (gear),
      .tracking  (tracking),
      .rail_low  (rail_low),
      .rail_high (rail_high)
  );

  // read back
  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      reg_rdata <= 8'd0;
    end else begin
      case (reg_addr)
        ADDR_CONTROL:    reg_rdata <= {4'd0, relock_bit, open_loop_bit, bypass_bit, hold_bit};
        ADDR_DIVIDER:    reg_rdata <= {2'd0, s, p};
        ADDR_BAND:       reg_rdata <= {4'd0, band_setting};
        ADDR_DAC_HIGH:   reg_rdata <= {6'd0, dac_setting[9:8]};
        ADDR_DAC_LOW:    reg_rdata <= dac_setting[7:0];
        ADDR_STATUS:     reg_rdata <= {1'b0, missing_seen, rail_high, rail_low, tracking, cal_fail,
                                       lost_state, locked_state};
        ADDR_STATE:      reg_rdata <= {1'b0, state, band};
        ADDR_COUNT_HIGH: reg_rdata <= {6'd0, meter_count[9:8]};
        ADDR_COUNT_LOW:  reg_rdata <= meter_count[7:0];
        ADDR_CODE_HIGH:  reg_rdata <= {6'd0, code[9:8]};
        ADDR_CODE_LOW:   reg_rdata <= code[7:0];
        ADDR_GEAR:       reg_rdata <= {5'd0, gear};
        default:         reg_rdata <= 8'd0;
      endcase
    end
  end

endmodule
