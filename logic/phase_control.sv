// A 7-bit phase word {quad, code} for one antenna path is shifted in MSB first on every rising
// clk edge. sdo is the last bit of the shadow register, which makes N chained paths one 7N-bit
// shift register. When update is sampled high, every path copies its shadow register to quad and
// code on the same clock while the shadow register holds. rst_n clears both registers
// asynchronously to quadrant 0, code 0.

module phase_control (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       sdi,
  input  logic       update,
  output logic       sdo,
  output logic [1:0] quad,
  output logic [4:0] code
);

  logic [6:0] shadow;

  // shift register
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      shadow <= '0;
    else if (!update)
      shadow <= {shadow[5:0], sdi};
  end

  assign sdo = shadow[6];

  // output register
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      {quad, code} <= '0;
    else if (update)
      {quad, code} <= shadow;
  end

endmodule
