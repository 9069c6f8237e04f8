module suwquad_dac_decode (
  input  logic [8:0]  code,
  input  logic [2:0]  band,
  output logic [14:0] dac_u,
  output logic [4:0]  dac_b,
  output logic [6:0]  band_t
);

  always_comb begin
    for (int i = 0; i < 15; i++)
      dac_u[i] = (code[8:5] > 4'(i));
    for (int i = 0; i < 7; i++)
      band_t[i] = (band > 3'(i));
  end

  assign dac_b = code[4:0];

endmodule
