// adc_encoder: thermometer-to-binary encoder by popcount (the count of ones).
// A bubble (a 0 below the transition) or a sparkle (a 1 above it) moves the count by one
// per misplaced bit, so a single bubble or sparkle costs at most one code; a ones-to-zero
// transition detector would instead give an error of up to half the scale.
// The Python model's encoder is the same count (design description, section 6).
module adc_encoder (
  input  logic [15:1] t,     // thermometer code, t[k] = 1 when the input is above threshold k
  output logic [3:0]  code   // number of ones in t, 0..15
);

  // Written as a running sum of the 15 bits; synthesis restructures it into an adder tree.
  always_comb begin
    logic [3:0] sum;
    sum = 4'd0;
    for (int k = 1; k <= 15; k++)
      sum = sum + {3'd0, t[k]};
    code = sum;
  end

endmodule
