// Phase map of the model over the band, every quadrant and code
module phase_map;
  localparam int STEPS = 22;

  logic [1:0] quad;
  logic [4:0] code;
  real freq_ghz, phase_deg, amplitude_mvpp;
  string path;
  int file;

  phase_model model (.quad(quad), .code(code), .freq_ghz(freq_ghz),
                     .phase_deg(phase_deg), .amplitude_mvpp(amplitude_mvpp));

  initial begin
    if (!$value$plusargs("map=%s", path))
      $fatal(1, "phase_map: no +map=FILE given");
    file = $fopen(path, "w");
    if (file == 0)
      $fatal(1, "phase_map: cannot write %s", path);
    $fdisplay(file, "# quad code freq_ghz lag_deg swing_mvpp");
    #1;
    for (int q = 0; q < 4; q++)
      for (int c = 0; c < 32; c++)
        for (int k = 0; k < STEPS; k++) begin
          quad = q;
          code = c;
          freq_ghz = 24.25 + 0.25 * k;
          #1 $fdisplay(file, "%0d %0d %.3f %.4f %.3f", q, c, freq_ghz, phase_deg, amplitude_mvpp);
        end
    $fclose(file);
    $finish;
  end
endmodule
