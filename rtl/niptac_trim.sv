module niptac_trim (
  input  logic [11:0] kp_count,
  input  logic [8:0]  ki_count,
  output logic [2:0]  kp,
  output logic [2:0]  ki
);
  // thresholds printed by python3 -m niptac.trim, which holds the rule and its derivation
  function automatic logic [11:0] kp_limit(input int j);
    case (j)
      0: return 12'd131;
      1: return 12'd97;
      2: return 12'd77;
      3: return 12'd63;
      4: return 12'd54;
      5: return 12'd47;
      default: return 12'd42;
    endcase
  endfunction

  function automatic logic [15:0] ki_limit(input int j);
    case (j)
      0: return 16'd20763;
      1: return 16'd25180;
      2: return 16'd29598;
      3: return 16'd34016;
      4: return 16'd38433;
      5: return 16'd42851;
      default: return 16'd47268;
    endcase
  endfunction

  logic [16:0] product;
  logic [33:0] square;

  always_comb begin
    kp = 3'd0;
    for (int j = 0; j < 7; j++)
      kp = kp + {2'd0, kp_count <= kp_limit(j)};
  end

  assign product = (17'd7 + 17'd3 * {14'd0, kp}) * {5'd0, kp_count};
  assign square  = {17'd0, product} * {17'd0, product};

  always_comb begin
    ki = 3'd0;
    for (int j = 0; j < 7; j++)
      ki = ki + {2'd0, square >= {9'd0, ki_count} * {18'd0, ki_limit(j)}};
  end
endmodule
