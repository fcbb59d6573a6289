module niptac_trim (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        load,
  input  logic        faster,
  input  logic        slower,
  input  logic [15:0] kp_measured,
  input  logic [15:0] ramp_measured,
  output logic [15:0] kp_count,
  output logic [15:0] ramp_count,
  output logic [2:0]  kp,
  output logic [2:0]  ki,
  output logic        done
);
  // constants printed by python3 -m niptac.trim, which holds the rule and its derivation
  localparam logic [15:0] KP_LIMIT_1 = 16'd136;
  localparam logic [15:0] KP_LIMIT_2 = 16'd101;
  localparam logic [15:0] KP_LIMIT_3 = 16'd80;
  localparam logic [15:0] KP_LIMIT_4 = 16'd66;
  localparam logic [15:0] KP_LIMIT_5 = 16'd56;
  localparam logic [15:0] KP_LIMIT_6 = 16'd49;
  localparam logic [15:0] KP_LIMIT_7 = 16'd43;
  localparam logic [31:0] KI_BASE    = 32'd6445;
  localparam logic [31:0] KI_STEP    = 32'd3069;
  localparam logic [31:0] CAP_BASE   = 32'd5005;
  localparam logic [31:0] CAP_STEP   = 32'd3128;
  localparam int          KP_STEP_SHIFT   = 3;
  localparam int          RAMP_STEP_SHIFT = 4;

  typedef enum logic [2:0] {IDLE, PRODUCT, SQUARE, SCALE, COMPARE} phase_t;

  phase_t      phase;
  logic [4:0]  index;
  logic [20:0] multiplier;
  logic [41:0] square, addend;
  logic [47:0] limit, step, base_addend, step_addend;
  logic [47:0] cap_limit, cap_step, cap_base_addend, cap_step_addend;
  logic [2:0]  cap, ki_next, cap_next;
  logic [15:0] scale;
  logic [2:0]  kp_rule;
  logic [4:0]  factor;
  logic [20:0] factored;
  logic        pending;

  assign factor   = 5'd7 + {2'd0, kp} + {1'b0, kp, 1'b0};
  assign factored = factor * kp_count;

  // ki counts the limits that the square reaches, and cap the limits under which w_c/w_z would pass its cap
  assign ki_next  = ki + 3'({2'd0, {6'd0, square} >= limit});
  assign cap_next = cap + 3'({2'd0, {6'd0, square} > cap_limit});

  always_comb
    kp_rule = 3'({2'd0, kp_count <= KP_LIMIT_1} + {2'd0, kp_count <= KP_LIMIT_2} + {2'd0, kp_count <= KP_LIMIT_3}
                 + {2'd0, kp_count <= KP_LIMIT_4} + {2'd0, kp_count <= KP_LIMIT_5} + {2'd0, kp_count <= KP_LIMIT_6}
                 + {2'd0, kp_count <= KP_LIMIT_7});

  // counts from calibration, scaled by the per-band gain ratio at each band step
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      kp_count   <= '0;
      ramp_count <= '0;
      pending    <= 1'b0;
    end else begin
      if (load) begin
        kp_count   <= kp_measured;
        ramp_count <= ramp_measured;
      end else if (faster) begin
        kp_count   <= kp_count + (kp_count >> KP_STEP_SHIFT);
        ramp_count <= ramp_count + (ramp_count >> RAMP_STEP_SHIFT);
      end else if (slower) begin
        kp_count   <= kp_count - (kp_count >> KP_STEP_SHIFT);
        ramp_count <= ramp_count - (ramp_count >> RAMP_STEP_SHIFT);
      end
      if (load || faster || slower)
        pending <= 1'b1;
      else if (phase == IDLE)
        pending <= 1'b0;
    end

  // shift-and-add, one partial product a cycle, because the rule runs only at calibration and band steps
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase       <= IDLE;
      index       <= '0;
      multiplier  <= '0;
      square      <= '0;
      addend      <= '0;
      limit       <= '0;
      step        <= '0;
      base_addend <= '0;
      step_addend <= '0;
      cap_limit       <= '0;
      cap_step        <= '0;
      cap_base_addend <= '0;
      cap_step_addend <= '0;
      cap         <= '0;
      scale       <= '0;
      kp          <= '0;
      ki          <= '0;
      done        <= 1'b0;
    end else begin
      done <= 1'b0;
      case (phase)
        IDLE:
          if (pending) begin
            kp    <= kp_rule;
            ki    <= '0;
            cap   <= '0;
            phase <= PRODUCT;
          end

        // (7 + 3 kp) kp_count
        PRODUCT: begin
          multiplier <= factored;
          addend     <= {21'd0, factored};
          square     <= '0;
          index      <= '0;
          phase      <= SQUARE;
        end

        SQUARE: begin
          if (multiplier[0])
            square <= square + addend;
          multiplier <= multiplier >> 1;
          addend     <= addend << 1;
          index      <= index + 5'd1;
          if (index == 5'd20) begin
            scale       <= ramp_count;
            limit       <= '0;
            step        <= '0;
            base_addend <= {16'd0, KI_BASE};
            step_addend <= {16'd0, KI_STEP};
            cap_limit       <= '0;
            cap_step        <= '0;
            cap_base_addend <= {16'd0, CAP_BASE};
            cap_step_addend <= {16'd0, CAP_STEP};
            index       <= '0;
            phase       <= SCALE;
          end
        end

        // ramp_count times the first limit and times the step between limits, for both sets
        SCALE: begin
          if (scale[0]) begin
            limit     <= limit + base_addend;
            step      <= step + step_addend;
            cap_limit <= cap_limit + cap_base_addend;
            cap_step  <= cap_step + cap_step_addend;
          end
          scale           <= scale >> 1;
          base_addend     <= base_addend << 1;
          step_addend     <= step_addend << 1;
          cap_base_addend <= cap_base_addend << 1;
          cap_step_addend <= cap_step_addend << 1;
          index       <= index + 5'd1;
          if (index == 5'd15) begin
            index <= '0;
            phase <= COMPARE;
          end
        end

        COMPARE: begin
          ki        <= ki_next;
          cap       <= cap_next;
          limit     <= limit + step;
          cap_limit <= cap_limit + cap_step;
          index     <= index + 5'd1;
          // counts that moved during the run start it again, and only that run reports
          if (index == 5'd6) begin
            if (cap_next > ki_next)
              ki <= cap_next;
            done  <= !pending;
            phase <= IDLE;
          end
        end

        default: phase <= IDLE;
      endcase
    end
endmodule
