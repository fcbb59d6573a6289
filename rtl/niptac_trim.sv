module niptac_trim (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic [11:0] kp_count,
  input  logic [8:0]  ki_count,
  output logic [2:0]  kp,
  output logic [2:0]  ki,
  output logic        done
);
  // constants printed by python3 -m niptac.trim, which holds the rule and its derivation
  localparam logic [11:0] KP_LIMIT_1 = 12'd131;
  localparam logic [11:0] KP_LIMIT_2 = 12'd97;
  localparam logic [11:0] KP_LIMIT_3 = 12'd77;
  localparam logic [11:0] KP_LIMIT_4 = 12'd63;
  localparam logic [11:0] KP_LIMIT_5 = 12'd54;
  localparam logic [11:0] KP_LIMIT_6 = 12'd47;
  localparam logic [11:0] KP_LIMIT_7 = 12'd42;
  localparam logic [15:0] KI_BASE    = 16'd20763;
  localparam logic [15:0] KI_STEP    = 16'd4418;

  typedef enum logic [2:0] {IDLE, PRODUCT, SQUARE, SCALE, COMPARE} phase_t;

  phase_t      phase;
  logic [4:0]  index;
  logic [16:0] product, multiplier;
  logic [33:0] square, addend;
  logic [24:0] limit, step, base_addend, step_addend;
  logic [8:0]  scale;
  logic [2:0]  kp_rule;
  logic [4:0]  factor;
  logic [16:0] factored;

  assign factor   = 5'd7 + {2'd0, kp} + {1'b0, kp, 1'b0};
  assign factored = factor * kp_count;

  always_comb
    kp_rule = 3'({2'd0, kp_count <= KP_LIMIT_1} + {2'd0, kp_count <= KP_LIMIT_2} + {2'd0, kp_count <= KP_LIMIT_3}
                 + {2'd0, kp_count <= KP_LIMIT_4} + {2'd0, kp_count <= KP_LIMIT_5} + {2'd0, kp_count <= KP_LIMIT_6}
                 + {2'd0, kp_count <= KP_LIMIT_7});

  // shift-and-add, one partial product a cycle, because the trims are set once a calibration
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase       <= IDLE;
      index       <= '0;
      product     <= '0;
      multiplier  <= '0;
      square      <= '0;
      addend      <= '0;
      limit       <= '0;
      step        <= '0;
      base_addend <= '0;
      step_addend <= '0;
      scale       <= '0;
      kp          <= '0;
      ki          <= '0;
      done        <= 1'b0;
    end else begin
      done <= 1'b0;
      case (phase)
        IDLE:
          if (start) begin
            kp    <= kp_rule;
            ki    <= '0;
            phase <= PRODUCT;
          end

        // (7 + 3 kp) kp_count
        PRODUCT: begin
          product    <= factored;
          multiplier <= factored;
          addend     <= {17'd0, factored};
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
          if (index == 5'd16) begin
            scale       <= ki_count;
            limit       <= '0;
            step        <= '0;
            base_addend <= {9'd0, KI_BASE};
            step_addend <= {9'd0, KI_STEP};
            index       <= '0;
            phase       <= SCALE;
          end
        end

        // ki_count times the first limit and times the step between limits
        SCALE: begin
          if (scale[0]) begin
            limit <= limit + base_addend;
            step  <= step + step_addend;
          end
          scale       <= scale >> 1;
          base_addend <= base_addend << 1;
          step_addend <= step_addend << 1;
          index       <= index + 5'd1;
          if (index == 5'd8) begin
            index <= '0;
            phase <= COMPARE;
          end
        end

        COMPARE: begin
          if (square >= {9'd0, limit})
            ki <= ki + 3'd1;
          limit <= limit + step;
          index <= index + 5'd1;
          if (index == 5'd6) begin
            done  <= 1'b1;
            phase <= IDLE;
          end
        end

        default: phase <= IDLE;
      endcase
    end
endmodule
