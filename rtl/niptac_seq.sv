module niptac_seq (
  input  logic        clk,
  input  logic        rst_n,

  input  logic        enable,
  input  logic        standby,
  input  logic        manual,
  input  logic        ratio_written,
  input  logic        band_written,
  input  logic        trim_written,
  input  logic [3:0]  band_set,
  input  logic [2:0]  kp_set,
  input  logic [2:0]  ki_set,

  input  logic        fbq_rise,
  input  logic        lock,
  input  logic        lost,
  input  logic        faster,
  input  logic        slower,
  input  logic        quiet,

  output logic [3:0]  band,
  output logic [2:0]  kp,
  output logic [2:0]  ki,
  output logic        bias_en,
  output logic        ring_en,
  output logic        pump_en,
  output logic        pfd_en,
  output logic        div_rst,
  output logic [1:0]  pre,
  output logic [1:0]  pcal,
  output logic        closed,
  output logic [2:0]  state_code,
  output logic        set_nofit,
  output logic        set_nostart
);
  typedef enum logic [3:0] {
    OFF, BIAS, MEASURE, TRIM, ALIGN, CLOSED, SLEEP, RESTART, HALT
  } state_t;

  typedef enum logic [3:0] {
    TRIAL, NEAR, NEXT, FASTEST, SLOWEST, KI_LOW, KI_HIGH, KP_HIGH, KP_LOW
  } step_t;

  localparam logic [1:0] PRE_OFF = 2'd0, PRE_LO = 2'd1, PRE_MID = 2'd2, PRE_HI = 2'd3;
  localparam logic [1:0] PCAL_OFF = 2'd0, PCAL_HIGH = 2'd1, PCAL_LOW = 2'd2;

  localparam logic [12:0] SETTLE       = 13'd64;
  localparam logic [12:0] PRE_SETTLE   = 13'd512;
  localparam logic [12:0] SHORT_WINDOW = 13'd512;
  localparam logic [12:0] LONG_WINDOW  = 13'd4096;
  localparam logic [12:0] TARGET       = 13'd128;
  localparam logic [12:0] DEAD         = 13'd32;
  localparam logic [12:0] WAKE_LIMIT   = 13'd4095;

  state_t      state;
  step_t       step;
  logic [12:0] timer;
  logic [12:0] count;
  logic [12:0] first;
  logic [3:0]  trial;
  logic [3:0]  bit_mask;
  logic [1:0]  restarts;
  logic        counting;
  logic        searched;
  logic        woke;
  logic        stale;
  logic [11:0] kp_count;
  logic [8:0]  ki_count;
  logic [2:0]  kp_rule, ki_rule;
  logic        rule_done;
  logic [1:0]  pre_counted;
  logic [12:0] settle;
  logic [12:0] window;
  logic        window_done;
  logic        recalibrate;
  logic        accept_codes;

  niptac_trim rule (
    .clk, .rst_n, .start(state == TRIM && timer == 13'd0), .kp_count, .ki_count,
    .kp(kp_rule), .ki(ki_rule), .done(rule_done)
  );

  // the precharge switch and C_I settle in up to 60 cycles at the slow corner, so a window
  // that follows a change of pre waits 512 cycles and one after a band or pcal change 64
  assign settle      = pre != pre_counted ? PRE_SETTLE : SETTLE;
  assign window      = (step == KP_HIGH || step == KP_LOW) ? LONG_WINDOW : SHORT_WINDOW;
  assign window_done = state == MEASURE && counting && timer == window;
  assign closed      = state == CLOSED;
  assign recalibrate = !manual && (stale || lost || (woke && timer == WAKE_LIMIT && !lock));
  assign accept_codes = manual || state == OFF;

  always_comb
    case (state)
      OFF:            state_code = 3'd0;
      BIAS, RESTART:  state_code = 3'd1;
      MEASURE:        state_code = (step == KI_LOW || step == KI_HIGH || step == KP_HIGH || step == KP_LOW) ? 3'd3 : 3'd2;
      TRIM:           state_code = 3'd3;
      CLOSED:         state_code = 3'd4;
      SLEEP:          state_code = 3'd5;
      ALIGN:          state_code = 3'd6;
      default:        state_code = 3'd7;
    endcase

  // distance of a count from the target
  function automatic logic [12:0] distance(input logic [12:0] value);
    return value >= TARGET ? value - TARGET : TARGET - value;
  endfunction

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state       <= OFF;
      step        <= TRIAL;
      timer       <= '0;
      count       <= '0;
      first       <= '0;
      trial       <= '0;
      bit_mask    <= '0;
      restarts    <= '0;
      counting    <= 1'b0;
      searched    <= 1'b0;
      woke        <= 1'b0;
      stale       <= 1'b0;
      kp_count    <= '0;
      ki_count    <= '0;
      pre_counted <= PRE_OFF;
      band        <= 4'd8;
      kp          <= 3'd2;
      ki          <= 3'd1;
      bias_en     <= 1'b0;
      ring_en     <= 1'b0;
      pump_en     <= 1'b0;
      pfd_en      <= 1'b0;
      div_rst     <= 1'b1;
      pre         <= PRE_OFF;
      pcal        <= PCAL_OFF;
      set_nofit   <= 1'b0;
      set_nostart <= 1'b0;
    end else begin
      set_nofit   <= 1'b0;
      set_nostart <= 1'b0;
      timer       <= timer + 13'd1;

      // codes from the registers
      if (band_written && accept_codes)
        band <= band_set;
      if (trim_written && accept_codes)
        {ki, kp} <= {ki_set, kp_set};

      if (ratio_written) begin
        searched <= 1'b0;
        stale    <= 1'b1;
      end

      if (!enable) begin
        state    <= OFF;
        searched <= 1'b0;
        woke     <= 1'b0;
        restarts <= '0;
        bias_en  <= 1'b0;
        ring_en  <= 1'b0;
        pump_en  <= 1'b0;
        pfd_en   <= 1'b0;
        div_rst  <= 1'b1;
        pre      <= PRE_OFF;
        pcal     <= PCAL_OFF;
      end else
        case (state)
          OFF: begin
            bias_en <= 1'b1;
            ring_en <= 1'b1;
            timer   <= '0;
            if (manual) begin
              state <= ALIGN;
            end else begin
              state   <= BIAS;
              div_rst <= 1'b0;
              pre     <= PRE_MID;
            end
          end

          // bias start, vint precharged to vmid
          BIAS: begin
            bias_en  <= 1'b1;
            ring_en  <= 1'b1;
            div_rst  <= 1'b0;
            pfd_en   <= 1'b0;
            pump_en  <= 1'b0;
            pre      <= PRE_MID;
            pcal     <= PCAL_OFF;
            woke     <= 1'b0;
            if (timer == SETTLE - 13'd1) begin
              state       <= MEASURE;
              stale       <= ratio_written;
              pre_counted <= PRE_OFF;
              step        <= TRIAL;
              trial       <= 4'd0;
              bit_mask    <= 4'b1000;
              band        <= 4'b1000;
              timer       <= '0;
              counting    <= 1'b0;
            end
          end

          // settle, then count fbq edges over a window
          MEASURE: begin
            if (stale) begin
              state <= BIAS;
              timer <= '0;
              pre   <= PRE_MID;
              pcal  <= PCAL_OFF;
            end else if (!counting) begin
              if (timer == settle - 13'd1) begin
                counting    <= 1'b1;
                timer       <= '0;
                count       <= '0;
                pre_counted <= pre;
              end
            end else if (!window_done) begin
              count <= count + {12'd0, fbq_rise};
            end else begin
              counting <= 1'b0;
              timer    <= '0;
              case (step)
                FASTEST:
                  if (count < TARGET) begin
                    set_nofit <= 1'b1;
                    pre       <= PRE_MID;
                    state     <= ALIGN;
                  end else begin
                    step <= KI_LOW;
                    pre  <= PRE_LO;
                  end

                SLOWEST:
                  if (count > TARGET) begin
                    set_nofit <= 1'b1;
                    pre       <= PRE_MID;
                    state     <= ALIGN;
                  end else begin
                    step <= KI_LOW;
                    pre  <= PRE_LO;
                  end

                // successive approximation: keep the slowest band not below the target
                TRIAL: begin
                  if (bit_mask == 4'b0001) begin
                    step <= NEAR;
                    band <= count >= TARGET ? band : trial;
                  end else begin
                    band <= (count >= TARGET ? band : trial) | {1'b0, bit_mask[3:1]};
                  end
                  if (count >= TARGET)
                    trial <= band;
                  bit_mask <= bit_mask >> 1;
                end

                // the fastest band is counted only when the search ends there, because a
                // fast ring on it can run fbq above half the reference and alias the count
                NEAR: begin
                  first <= count;
                  if (band == 4'd0 && count < DEAD) begin
                    set_nostart <= 1'b1;
                    if (restarts == 2'd3) begin
                      state <= HALT;
                    end else begin
                      restarts <= restarts + 2'd1;
                      state    <= RESTART;
                    end
                  end else if (band == 4'd0 && count < TARGET) begin
                    step <= FASTEST;
                    pre  <= PRE_HI;
                  end else if (band == 4'd15) begin
                    if (count > TARGET) begin
                      step <= SLOWEST;
                      pre  <= PRE_LO;
                    end else begin
                      step <= KI_LOW;
                      pre  <= PRE_LO;
                    end
                  end else begin
                    step <= NEXT;
                    band <= band + 4'd1;
                  end
                end

                NEXT: begin
                  if (distance(first) <= distance(count))
                    band <= band - 4'd1;
                  step <= KI_LOW;
                  pre  <= PRE_LO;
                end

                KI_LOW: begin
                  first <= count;
                  step  <= KI_HIGH;
                  pre   <= PRE_HI;
                end

                KI_HIGH: begin
                  ki_count <= count > first ? 9'(count - first) : 9'd0;
                  step     <= KP_HIGH;
                  pre      <= PRE_MID;
                  pcal     <= PCAL_HIGH;
                end

                KP_HIGH: begin
                  first <= count;
                  step  <= KP_LOW;
                  pcal  <= PCAL_LOW;
                end

                default: begin
                  kp_count <= count > first ? 12'(count - first) : 12'd0;
                  pcal     <= PCAL_OFF;
                  state    <= TRIM;
                  timer    <= '0;
                end
              endcase
            end
          end

          TRIM:
            if (rule_done) begin
              kp       <= kp_rule;
              ki       <= ki_rule;
              searched <= 1'b1;
              restarts <= '0;
              state    <= ALIGN;
              timer    <= '0;
            end

          // divider and detector held, then released on the same edge
          ALIGN: begin
            bias_en <= 1'b1;
            ring_en <= 1'b1;
            div_rst <= 1'b1;
            pfd_en  <= 1'b0;
            pump_en <= 1'b0;
            pcal    <= PCAL_OFF;
            if (timer == 13'd1) begin
              state   <= CLOSED;
              div_rst <= 1'b0;
              pfd_en  <= 1'b1;
              pump_en <= 1'b1;
              pre     <= PRE_OFF;
              timer   <= '0;
            end
          end

          CLOSED: begin
            if (recalibrate) begin
              state   <= BIAS;
              timer   <= '0;
              pump_en <= 1'b0;
              pfd_en  <= 1'b0;
              pre     <= PRE_MID;
            end else if (standby && quiet) begin
              state   <= SLEEP;
              ring_en <= 1'b0;
              pump_en <= 1'b0;
              pfd_en  <= 1'b0;
              div_rst <= 1'b1;
            end else begin
              if (faster) begin
                if (band == 4'd0) set_nofit <= 1'b1;
                else band <= band - 4'd1;
              end
              if (slower) begin
                if (band == 4'd15) set_nofit <= 1'b1;
                else band <= band + 4'd1;
              end
              if (woke && (lock || timer == WAKE_LIMIT))
                woke <= 1'b0;
            end
          end

          SLEEP: begin
            if (!standby) begin
              ring_en <= 1'b1;
              timer   <= '0;
              if (manual || (searched && !stale)) begin
                state <= ALIGN;
                woke  <= 1'b1;
              end else begin
                state   <= BIAS;
                div_rst <= 1'b0;
                pre     <= PRE_MID;
              end
            end
          end

          // bias off for a while, then a fresh start
          RESTART: begin
            bias_en <= 1'b0;
            ring_en <= 1'b0;
            div_rst <= 1'b1;
            pre     <= PRE_OFF;
            if (timer == SETTLE - 13'd1) begin
              state <= BIAS;
              timer <= '0;
            end
          end

          default: begin
            bias_en <= 1'b0;
            ring_en <= 1'b0;
            div_rst <= 1'b1;
            pre     <= PRE_OFF;
          end
        endcase
    end
endmodule
