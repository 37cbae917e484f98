// Pump trim boundary test

module legpll_trim (
    input  logic [10:0] diff,
    input  logic [3:0]  n,
    input  logic [7:0]  target,
    input  logic [3:0]  code,
    output logic        below
);

  // 1.076^(k + 0.5) in units of 2^-10, the log-scale midpoint between codes k and k + 1
  function automatic logic [11:0] boundary(input logic [3:0] k);
    case (k)
      4'd0:    boundary = 12'd1062;
      4'd1:    boundary = 12'd1143;
      4'd2:    boundary = 12'd1230;
      4'd3:    boundary = 12'd1323;
      4'd4:    boundary = 12'd1424;
      4'd5:    boundary = 12'd1532;
      4'd6:    boundary = 12'd1648;
      4'd7:    boundary = 12'd1774;
      4'd8:    boundary = 12'd1909;
      4'd9:    boundary = 12'd2054;
      4'd10:   boundary = 12'd2210;
      4'd11:   boundary = 12'd2378;
      4'd12:   boundary = 12'd2558;
      4'd13:   boundary = 12'd2753;
      default: boundary = 12'd2962;
    endcase
  endfunction

  // Scale the target to the boundary units. The target is in quarters, so goal = target x n x 2^8.
  logic [11:0] scaled;
  logic [23:0] goal;
  assign scaled = target * n;
  assign goal = {4'd0, scaled, 8'd0};

  // Test the midpoint below code, that is between code - 1 and code
  logic [22:0] product;
  assign product = diff * boundary(code - 4'd1);
  assign below = {1'b0, product} < goal;

endmodule
