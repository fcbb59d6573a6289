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

  input  logic        ready,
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
    TRIAL, NEAR, FASTEST, SLOWEST, BAND_HI, BAND_LO, CHOOSE, RAMP_BASE, RAMP, RAMP_COUNT, KP_HIGH, KP_LOW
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
  localparam logic [12:0] READY_LIMIT  = 13'd256;
  localparam logic [5:0]  READY_SETTLE = 6'd24;
  localparam logic [7:0]  BIAS_START   = 8'd128;

  // integral ramp, as python3 -m niptac.trim prints it
  localparam logic [12:0] RAMP_WINDOW  = 13'd2048;
  localparam logic [12:0] RAMP_CYCLES  = 13'd40;
  localparam logic [2:0]  KI_MEAS      = 3'd3;

  state_t      state;
  step_t       step;
  logic [12:0] timer;
  logic [12:0] count;
  logic [12:0] first;
  logic [3:0]  trial;
  logic [3:0]  result;
  logic [3:0]  found;
  logic [1:0]  pick;
  logic [8:0]  hi_0, lo_0, hi_1, lo_1, hi_2, lo_2;
  logic        choose;
  logic [1:0]  kept;
  logic        chosen;
  logic [3:0]  bit_mask;
  logic [1:0]  restarts;
  logic        counting;
  logic        searched;
  logic        woke;
  logic        stale;
  logic [15:0] kp_count;
  logic [15:0] ramp_count;
  logic        counted;
  logic        step_faster, step_slower;
  logic [5:0]  ready_run;
  logic [7:0]  bias_age;
  logic [2:0]  kp_rule, ki_rule;
  logic        rule_done;
  logic [1:0]  pre_counted;
  logic [12:0] settle;
  logic [12:0] window;
  logic        window_done;
  logic        recalibrate;
  logic        accept_codes;

  niptac_trim rule (
    .clk, .rst_n, .load(state == TRIM && timer == 13'd0), .faster(step_faster), .slower(step_slower),
    .kp_measured(kp_count), .ramp_measured(ramp_count), .kp_count(), .ramp_count(),
    .kp(kp_rule), .ki(ki_rule), .done(rule_done)
  );

  // band choice from the counts of the search band (0), the next faster (1) and the next slower (2)
  niptac_band choice (
    .clk, .rst_n, .start(choose), .hi_0, .lo_0, .hi_1, .lo_1, .hi_2, .lo_2,
    .valid_1(found != 4'd0), .valid_2(found != 4'd15), .heat(), .kept, .done(chosen)
  );

  // the precharge switch and C_I settle in up to 60 cycles at the slow corner, so a window
  // that follows a change of pre waits 512 cycles and one after a band or pcal change 64
  assign settle      = pre != pre_counted ? PRE_SETTLE : SETTLE;
  assign window      = (step == KP_HIGH || step == KP_LOW) ? LONG_WINDOW
                     : (step == RAMP_BASE || step == RAMP_COUNT) ? RAMP_WINDOW : SHORT_WINDOW;
  assign window_done = state == MEASURE && counting && timer == window;
  assign result      = count >= TARGET ? band : trial;
  assign closed      = state == CLOSED;
  assign recalibrate = !manual && (stale || lost || (woke && timer == WAKE_LIMIT && !lock));
  assign accept_codes = manual || state == OFF;

  always_comb
    case (state)
      OFF:            state_code = 3'd0;
      BIAS, RESTART:  state_code = 3'd1;
      MEASURE:        state_code = (step == RAMP_BASE || step == RAMP || step == RAMP_COUNT || step == KP_HIGH
                                    || step == KP_LOW) ? 3'd3 : 3'd2;
      TRIM:           state_code = 3'd3;
      CLOSED:         state_code = 3'd4;
      SLEEP:          state_code = 3'd5;
      ALIGN:          state_code = 3'd6;
      default:        state_code = 3'd7;
    endcase

  // flag held for READY_SETTLE cycles in a row
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      ready_run <= '0;
    else if (state != BIAS || !ready)
      ready_run <= '0;
    else if (ready_run != READY_SETTLE)
      ready_run <= ready_run + 6'd1;

  // cycles since bias_en rose
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      bias_age <= '0;
    else if (!bias_en)
      bias_age <= '0;
    else if (bias_age != BIAS_START)
      bias_age <= bias_age + 8'd1;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state       <= OFF;
      step        <= TRIAL;
      timer       <= '0;
      count       <= '0;
      first       <= '0;
      trial       <= '0;
      found       <= '0;
      pick        <= '0;
      hi_0        <= '0;
      lo_0        <= '0;
      hi_1        <= '0;
      lo_1        <= '0;
      hi_2        <= '0;
      lo_2        <= '0;
      choose      <= 1'b0;
      bit_mask    <= '0;
      restarts    <= '0;
      counting    <= 1'b0;
      searched    <= 1'b0;
      woke        <= 1'b0;
      stale       <= 1'b0;
      kp_count    <= '0;
      ramp_count  <= '0;
      counted     <= 1'b0;
      step_faster <= 1'b0;
      step_slower <= 1'b0;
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
      step_faster <= 1'b0;
      step_slower <= 1'b0;
      choose      <= 1'b0;
      timer       <= timer + 13'd1;

      // codes from a rule rerun after a band step
      if (rule_done && state != TRIM && counted && !manual)
        {ki, kp} <= {ki_rule, kp_rule};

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
            state   <= BIAS;
            div_rst <= manual;
            pre     <= manual ? PRE_OFF : PRE_MID;
          end

          // bias start, waiting for its flag, with vint precharged to vmid unless manual
          BIAS: begin
            bias_en  <= 1'b1;
            ring_en  <= 1'b1;
            div_rst  <= manual;
            pfd_en   <= 1'b0;
            pump_en  <= 1'b0;
            pre      <= manual ? PRE_OFF : PRE_MID;
            pcal     <= PCAL_OFF;
            woke     <= 1'b0;
            // the flag can rise while the pumps' long mirror gates are still charging, so a manual start,
            // which closes the loop with no calibration in between, also waits out the bias start-up time
            if (ready_run == READY_SETTLE && manual && bias_age == BIAS_START) begin
              state    <= ALIGN;
              timer    <= '0;
              restarts <= '0;
            end else if (ready_run == READY_SETTLE && !manual) begin
              state       <= MEASURE;
              stale       <= ratio_written;
              pre_counted <= PRE_OFF;
              step        <= TRIAL;
              trial       <= 4'd0;
              bit_mask    <= 4'b1000;
              band        <= 4'b1000;
              timer       <= '0;
              counting    <= 1'b0;
            end else if (timer == READY_LIMIT) begin
              set_nostart <= 1'b1;
              timer       <= '0;
              if (restarts == 2'd3) begin
                state <= HALT;
              end else begin
                restarts <= restarts + 2'd1;
                state    <= RESTART;
              end
            end
          end

          // settle, then count fbq edges over a window
          MEASURE: begin
            if (stale) begin
              state <= BIAS;
              timer <= '0;
              pre   <= PRE_MID;
              pcal  <= PCAL_OFF;
            end else if (step == CHOOSE) begin
              if (chosen) begin
                band  <= kept == 2'd0 ? found : kept == 2'd1 ? found - 4'd1 : found + 4'd1;
                step  <= RAMP_BASE;
                timer <= '0;
              end
            end else if (step == RAMP) begin
              // the detector is enabled with the divider held, and up rises on the next reference edge and
              // stays, so the pumps that follow it run for exactly RAMP_CYCLES periods
              if (timer == 13'd0)
                pfd_en <= 1'b1;
              if (timer == 13'd1)
                pump_en <= 1'b1;
              if (timer == RAMP_CYCLES + 13'd1) begin
                pump_en <= 1'b0;
                pfd_en  <= 1'b0;
              end
              if (timer == RAMP_CYCLES + 13'd2) begin
                div_rst     <= 1'b0;
                step        <= RAMP_COUNT;
                pre_counted <= PRE_OFF;
                timer       <= '0;
              end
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
                    step <= BAND_HI;
                    pick <= 2'd0;
                  end

                SLOWEST:
                  if (count > TARGET) begin
                    set_nofit <= 1'b1;
                    pre       <= PRE_MID;
                    state     <= ALIGN;
                  end else begin
                    step <= BAND_HI;
                    pick <= 2'd0;
                    pre  <= PRE_HI;
                  end

                // successive approximation: keep the slowest band not below the target
                TRIAL: begin
                  if (bit_mask == 4'b0001) begin
                    band  <= result;
                    found <= result;
                    if (result == 4'd0 || result == 4'd15) begin
                      step <= NEAR;
                    end else begin
                      step <= BAND_HI;
                      pick <= 2'd0;
                      pre  <= PRE_HI;
                    end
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
                  end else if (band == 4'd15 && count > TARGET) begin
                    step <= SLOWEST;
                    pre  <= PRE_LO;
                  end else begin
                    step <= BAND_HI;
                    pick <= 2'd0;
                    pre  <= PRE_HI;
                  end
                end

                // every candidate at vhi, then at vlo in the reverse order, so pre changes once and the
                // last count is on the search band. A neighbour at vhi keeps fbq near 16 MHz at most, and
                // fbq_rise comes at most every other cycle, so each count fits in 9 bits.
                BAND_HI: begin
                  case (pick)
                    2'd0: hi_0 <= count[8:0];
                    2'd1: hi_1 <= count[8:0];
                    default: hi_2 <= count[8:0];
                  endcase
                  if (pick == 2'd0 && found != 4'd0) begin
                    pick <= 2'd1;
                    band <= found - 4'd1;
                  end else if (pick != 2'd2 && found != 4'd15) begin
                    pick <= 2'd2;
                    band <= found + 4'd1;
                  end else begin
                    step <= BAND_LO;
                    pre  <= PRE_LO;
                  end
                end

                BAND_LO: begin
                  case (pick)
                    2'd0: lo_0 <= count[8:0];
                    2'd1: lo_1 <= count[8:0];
                    default: lo_2 <= count[8:0];
                  endcase
                  if (pick == 2'd2 && found != 4'd0) begin
                    pick <= 2'd1;
                    band <= found - 4'd1;
                  end else if (pick != 2'd0) begin
                    pick <= 2'd0;
                    band <= found;
                  end else begin
                    step   <= CHOOSE;
                    choose <= 1'b1;
                  end
                end

                RAMP_BASE: begin
                  first   <= count;
                  step    <= RAMP;
                  pre     <= PRE_OFF;
                  div_rst <= 1'b1;
                  ki      <= KI_MEAS;
                end

                RAMP_COUNT: begin
                  ramp_count <= count > first ? 16'(count - first) : 16'd0;
                  step       <= KP_HIGH;
                  pre        <= PRE_MID;
                  pcal       <= PCAL_HIGH;
                end

                KP_HIGH: begin
                  first <= count;
                  step  <= KP_LOW;
                  pcal  <= PCAL_LOW;
                end

                default: begin
                  kp_count <= count > first ? 16'(count - first) : 16'd0;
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
              counted  <= 1'b1;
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
              // the trim unit rescales its counts at every band step and sets the codes again
              if (faster) begin
                if (band == 4'd0) begin
                  set_nofit <= 1'b1;
                end else begin
                  band        <= band - 4'd1;
                  step_faster <= counted && !manual;
                end
              end
              if (slower) begin
                if (band == 4'd15) begin
                  set_nofit <= 1'b1;
                end else begin
                  band        <= band + 4'd1;
                  step_slower <= counted && !manual;
                end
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
