module niptac_band (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic [8:0] hi_0,
  input  logic [8:0] lo_0,
  input  logic [8:0] hi_1,
  input  logic [8:0] lo_1,
  input  logic [8:0] hi_2,
  input  logic [8:0] lo_2,
  input  logic       valid_1,
  input  logic       valid_2,
  output logic [2:0] heat,
  output logic [1:0] kept,
  output logic       done
);
  // constants printed by python3 -m niptac.trim, which holds the rule
  localparam logic [10:0] HEAT_LIMIT_1 = 11'd644;
  localparam logic [10:0] HEAT_LIMIT_2 = 11'd662;
  localparam logic [10:0] HEAT_LIMIT_3 = 11'd681;
  localparam logic [10:0] HEAT_LIMIT_4 = 11'd699;
  localparam logic [10:0] HEAT_LIMIT_5 = 11'd717;
  localparam logic [10:0] HEAT_LIMIT_6 = 11'd735;
  localparam logic [10:0] HEAT_LIMIT_7 = 11'd754;
  localparam logic [10:0] HOT_GAIN_0  = 11'd1280;
  localparam logic [10:0] HOT_GAIN_1  = 11'd1243;
  localparam logic [10:0] HOT_GAIN_2  = 11'd1207;
  localparam logic [10:0] HOT_GAIN_3  = 11'd1170;
  localparam logic [10:0] HOT_GAIN_4  = 11'd1134;
  localparam logic [10:0] HOT_GAIN_5  = 11'd1097;
  localparam logic [10:0] HOT_GAIN_6  = 11'd1061;
  localparam logic [10:0] HOT_GAIN_7  = 11'd1024;
  localparam logic [10:0] COLD_GAIN_0 = 11'd1024;
  localparam logic [10:0] COLD_GAIN_1 = 11'd1014;
  localparam logic [10:0] COLD_GAIN_2 = 11'd1004;
  localparam logic [10:0] COLD_GAIN_3 = 11'd993;
  localparam logic [10:0] COLD_GAIN_4 = 11'd983;
  localparam logic [10:0] COLD_GAIN_5 = 11'd973;
  localparam logic [10:0] COLD_GAIN_6 = 11'd963;
  localparam logic [10:0] COLD_GAIN_7 = 11'd952;

  // the target count of 128 times Q = 1024
  localparam logic signed [21:0] TARGET_Q = 22'sd131072;
  localparam logic [3:0] LAST = 4'd12;

  logic        busy;
  logic [3:0]  operation;
  logic        use_product;
  logic [2:0]  limit;
  logic [8:0]  operand;
  logic [10:0] weight;
  logic [19:0] product;
  logic signed [21:0] hot_room, cold_room, room, best;

  function automatic logic [10:0] heat_limit(input logic [2:0] index);
    case (index)
      3'd0:    return HEAT_LIMIT_1;
      3'd1:    return HEAT_LIMIT_2;
      3'd2:    return HEAT_LIMIT_3;
      3'd3:    return HEAT_LIMIT_4;
      3'd4:    return HEAT_LIMIT_5;
      3'd5:    return HEAT_LIMIT_6;
      default: return HEAT_LIMIT_7;
    endcase
  endfunction

  function automatic logic [10:0] hot_gain(input logic [2:0] level);
    case (level)
      3'd0:    return HOT_GAIN_0;
      3'd1:    return HOT_GAIN_1;
      3'd2:    return HOT_GAIN_2;
      3'd3:    return HOT_GAIN_3;
      3'd4:    return HOT_GAIN_4;
      3'd5:    return HOT_GAIN_5;
      3'd6:    return HOT_GAIN_6;
      default: return HOT_GAIN_7;
    endcase
  endfunction

  function automatic logic [10:0] cold_gain(input logic [2:0] level);
    case (level)
      3'd0:    return COLD_GAIN_0;
      3'd1:    return COLD_GAIN_1;
      3'd2:    return COLD_GAIN_2;
      3'd3:    return COLD_GAIN_3;
      3'd4:    return COLD_GAIN_4;
      3'd5:    return COLD_GAIN_5;
      3'd6:    return COLD_GAIN_6;
      default: return COLD_GAIN_7;
    endcase
  endfunction

  assign limit = operation[2:0];

  // operations 0 to 6 read the heat level from the search band, then each candidate takes
  // two, its count at vlo against the hot gain and its count at vhi against the cold gain
  always_comb
    case (operation)
      4'd7:    {operand, weight} = {lo_0, hot_gain(heat)};
      4'd8:    {operand, weight} = {hi_0, cold_gain(heat)};
      4'd9:    {operand, weight} = {lo_1, hot_gain(heat)};
      4'd10:   {operand, weight} = {hi_1, cold_gain(heat)};
      4'd11:   {operand, weight} = {lo_2, hot_gain(heat)};
      4'd12:   {operand, weight} = {hi_2, cold_gain(heat)};
      default: {operand, weight} = {hi_0, heat_limit(limit)};
    endcase

  assign cold_room = $signed({2'd0, product}) - TARGET_Q;
  assign room      = cold_room < hot_room ? cold_room : hot_room;

  // one shared multiplier, its product registered before it is used
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      busy        <= 1'b0;
      operation   <= '0;
      use_product <= 1'b0;
      product     <= '0;
      heat        <= '0;
      hot_room    <= '0;
      best        <= '0;
      kept        <= '0;
      done        <= 1'b0;
    end else begin
      done <= 1'b0;
      if (start) begin
        busy        <= 1'b1;
        operation   <= '0;
        use_product <= 1'b0;
        heat        <= '0;
        kept        <= '0;
      end else if (busy) begin
        use_product <= !use_product;
        if (!use_product) begin
          product <= operand * weight;
        end else begin
          operation <= operation + 4'd1;
          case (operation)
            4'd7, 4'd9, 4'd11:
              hot_room <= TARGET_Q - $signed({2'd0, product});
            4'd8: begin
              best <= room;
              kept <= 2'd0;
            end
            4'd10:
              if (valid_1 && room > best) begin
                best <= room;
                kept <= 2'd1;
              end
            4'd12:
              if (valid_2 && room > best) begin
                best <= room;
                kept <= 2'd2;
              end
            default:
              if ({1'b0, lo_0, 10'd0} >= product)
                heat <= heat + 3'd1;
          endcase
          if (operation == LAST) begin
            busy <= 1'b0;
            done <= 1'b1;
          end
        end
      end
    end
endmodule
