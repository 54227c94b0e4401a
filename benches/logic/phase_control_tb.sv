// Self-checking bench: two phase_control paths in a daisy chain, each driving phase_model
`timescale 1ns / 1ps

module phase_control_tb;

  localparam int PATHS = 2;
  localparam int FREQUENCIES = 3;
  localparam int RANDOM_UPDATES = 600;
  localparam int MAX_CYCLES = 100000;
  localparam real TOLERANCE = 1.0e-9;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic sdi = 1'b0;
  logic update = 1'b0;
  real  freq_ghz = 28.0;
  real  frequencies [FREQUENCIES] = '{24.25, 28.0, 29.5};

  // chain[0] is the port's sdi, chain[p + 1] the sdo of path p
  logic [PATHS:0] chain;
  logic [1:0]     quad [PATHS];
  logic [4:0]     code [PATHS];
  real            phase [PATHS];
  real            amplitude [PATHS];

  // cycle-accurate reference of the chain
  logic [6:0] expected_shadow [PATHS];
  logic [6:0] expected_word [PATHS];
  real        reference_phase [PATHS];
  real        reference_amplitude [PATHS];

  // a spare model instance for the sanity check of the model itself
  logic [6:0] probe_word = '0;
  real        probe_phase;
  real        probe_amplitude;

  int    seed = 1357;
  int    cycles = 0;
  int    updates = 0;
  int    checks = 0;
  int    failures = 0;
  string scenario = "start";

  assign chain[0] = sdi;

  for (genvar p = 0; p < PATHS; p++) begin : path
    phase_control control (
      .clk, .rst_n, .sdi(chain[p]), .update, .sdo(chain[p + 1]), .quad(quad[p]), .code(code[p])
    );
    phase_model model (
      .quad(quad[p]), .code(code[p]), .freq_ghz,
      .phase_deg(phase[p]), .amplitude_mvpp(amplitude[p])
    );
    phase_model reference (
      .quad(expected_word[p][6:5]), .code(expected_word[p][4:0]), .freq_ghz,
      .phase_deg(reference_phase[p]), .amplitude_mvpp(reference_amplitude[p])
    );
  end

  phase_model probe (
    .quad(probe_word[6:5]), .code(probe_word[4:0]), .freq_ghz,
    .phase_deg(probe_phase), .amplitude_mvpp(probe_amplitude)
  );

  task automatic fail(input string message);
    failures++;
    $display("FAIL %0d ns, %s: %s", $time, scenario, message);
  endtask

  function automatic bit same(input real value, input real reference);
    // a NaN compares false, so a NaN on either side fails
    return value == value && reference == reference &&
           value - reference <= TOLERANCE && reference - value <= TOLERANCE;
  endfunction

  function automatic real wrap180(input real angle);
    real wrapped;
    wrapped = angle - 360.0 * $floor((angle + 180.0) / 360.0);
    return wrapped;
  endfunction

  function automatic logic [6:0] random_word();
    return 7'($unsigned($random(seed)));
  endfunction

  function automatic int random_below(input int limit);
    return int'($unsigned($random(seed)) % limit);
  endfunction

  // output checks, three time steps long
  task automatic check_outputs();
    for (int p = 0; p < PATHS; p++) begin
      checks++;
      if ({quad[p], code[p]} !== expected_word[p])
        fail($sformatf("path %0d quad %b code %b, expected quad %0d code %0d",
                       p, quad[p], code[p], expected_word[p][6:5], expected_word[p][4:0]));
      checks++;
      if (chain[p + 1] !== expected_shadow[p][6])
        fail($sformatf("path %0d sdo %b, expected %b", p, chain[p + 1], expected_shadow[p][6]));
    end

    for (int f = 0; f < FREQUENCIES; f++) begin
      freq_ghz = frequencies[f];
      #1;
      for (int p = 0; p < PATHS; p++) begin
        checks++;
        if (!same(phase[p], reference_phase[p]) || !same(amplitude[p], reference_amplitude[p]))
          fail($sformatf("path %0d at %.2f GHz: model %.6f deg %.3f mVpp, expected %.6f deg %.3f mVpp",
                         p, freq_ghz, phase[p], amplitude[p], reference_phase[p], reference_amplitude[p]));
      end
    end
  endtask

  // one 10 ns clock period, inputs set while clk is low
  task automatic clock_cycle(input logic data, input logic strobe);
    sdi = data;
    update = strobe;
    #4 clk = 1'b1;

    if (rst_n) begin
      if (strobe) begin
        for (int p = 0; p < PATHS; p++)
          expected_word[p] = expected_shadow[p];
      end else begin
        for (int p = PATHS - 1; p > 0; p--)
          expected_shadow[p] = {expected_shadow[p][5:0], expected_shadow[p - 1][6]};
        expected_shadow[0] = {expected_shadow[0][5:0], data};
      end
    end

    cycles++;
    if (cycles > MAX_CYCLES)
      $fatal(1, "phase_control_tb: more than %0d clock cycles", MAX_CYCLES);

    #1 check_outputs();
    #1 clk = 1'b0;
    #1;
  endtask

  // reset asserted and released between clock edges
  task automatic assert_reset();
    #2 rst_n = 1'b0;
    for (int p = 0; p < PATHS; p++) begin
      expected_shadow[p] = '0;
      expected_word[p] = '0;
    end
    #1 check_outputs();
  endtask

  task automatic release_reset();
    #1 rst_n = 1'b1;
    #1 check_outputs();
  endtask

  // path p takes words[7p +: 7], so the word for the last path goes first
  task automatic shift_words(input logic [7*PATHS-1:0] words);
    for (int b = 7 * PATHS - 1; b >= 0; b--)
      clock_cycle(words[b], 1'b0);
  endtask

  task automatic strobe(input int length);
    repeat (length) clock_cycle(1'($random(seed)), 1'b1);
    updates++;
  endtask

  task automatic check_loaded(input logic [7*PATHS-1:0] words);
    logic [6:0] word;
    for (int p = 0; p < PATHS; p++) begin
      word = words[7*p +: 7];
      checks++;
      if ({quad[p], code[p]} !== word)
        fail($sformatf("path %0d holds quad %b code %b after its load, expected quad %0d code %0d",
                       p, quad[p], code[p], word[6:5], word[4:0]));
    end
  endtask

  task automatic load(input logic [7*PATHS-1:0] words, input int hold);
    shift_words(words);
    strobe(hold);
    check_loaded(words);
  endtask

  // the model must see the quadrant, or every phase comparison passes on a constant
  task automatic check_model_quadrants();
    real previous;
    scenario = "model quadrant sanity";
    for (int f = 0; f < FREQUENCIES; f++) begin
      freq_ghz = frequencies[f];
      for (int q = 0; q < 4; q++) begin
        probe_word = {2'(q), 5'd16};
        #1;
        checks++;
        if (probe_phase != probe_phase || !(probe_amplitude > 0.0))
          fail($sformatf("quadrant %0d at %.2f GHz gives %f deg %f mVpp", q, freq_ghz, probe_phase, probe_amplitude));
        if (q > 0) begin
          checks++;
          if ($abs(wrap180(probe_phase - previous)) < 45.0 || $abs(wrap180(probe_phase - previous)) > 135.0)
            fail($sformatf("quadrants %0d and %0d at %.2f GHz are %.2f deg apart",
                           q - 1, q, freq_ghz, wrap180(probe_phase - previous)));
        end
        previous = probe_phase;
      end
    end
  endtask

  initial begin
    logic [7*PATHS-1:0] words;
    logic [6:0] corners [$];

    check_model_quadrants();

    scenario = "reset at start";
    assert_reset();
    repeat (3) clock_cycle(1'($random(seed)), 1'($random(seed)));
    release_reset();

    scenario = "corner words";
    corners = '{7'h00, 7'h7f, 7'h55, 7'h2a};
    for (int q = 0; q < 4; q++) begin
      corners.push_back({2'(q), 5'd0});
      corners.push_back({2'(q), 5'd31});
    end
    foreach (corners[i])
      foreach (corners[j]) begin
        words = {corners[j], corners[i]};
        load(words, 1);
      end

    scenario = "quadrant boundaries in turn";
    for (int q = 0; q < 4; q++) begin
      words = {2'(3 - q), 5'd31, 2'(q), 5'd0};
      load(words, 1);
      words = {2'(3 - q), 5'd0, 2'(q), 5'd31};
      load(words, 1);
    end

    scenario = "update held two clocks";
    for (int n = 0; n < 8; n++) begin
      words = {random_word(), random_word()};
      load(words, 2);
    end

    scenario = "back-to-back updates";
    words = {7'h43, 7'h3c};
    load(words, 1);
    strobe(1);
    check_loaded(words);
    clock_cycle(1'b1, 1'b0);
    strobe(1);

    scenario = "words shifted without update";
    for (int n = 0; n < 4; n++) begin
      words = {random_word(), random_word()};
      shift_words(words);
    end
    strobe(1);
    check_loaded(words);

    scenario = "update inside a word";
    for (int n = 1; n < 7 * PATHS; n++) begin
      repeat (n) clock_cycle(1'($random(seed)), 1'b0);
      strobe(1);
    end

    scenario = "reset in the middle of a shift";
    for (int n = 1; n < 7 * PATHS; n += 3) begin
      words = {random_word(), random_word()};
      load(words, 1);
      repeat (n) clock_cycle(1'($random(seed)), 1'b0);
      assert_reset();
      clock_cycle(1'b1, 1'b0);
      clock_cycle(1'b1, 1'b1);
      release_reset();
      words = {random_word(), random_word()};
      load(words, 1);
    end

    scenario = "random words";
    for (int n = 0; n < RANDOM_UPDATES; n++) begin
      repeat (random_below(8)) clock_cycle(1'($random(seed)), 1'b0);
      case (random_below(40))
        0: begin
          repeat (random_below(7 * PATHS)) clock_cycle(1'($random(seed)), 1'b0);
          strobe(1);
        end
        1: begin
          repeat (random_below(7 * PATHS)) clock_cycle(1'($random(seed)), 1'b0);
          assert_reset();
          release_reset();
        end
        default: begin
          words = {random_word(), random_word()};
          load(words, (random_below(4) == 0) ? 2 : 1);
        end
      endcase
    end

    $display("logic bench: %0d updates, %0d checks, %0d failures", updates, checks, failures);
    $finish;
  end

endmodule
