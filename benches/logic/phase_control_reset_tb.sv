// Reset test: every output known and at quadrant 0, code 0 while rst_n is asserted
`timescale 1ns / 1ps

module phase_control_reset_tb;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       sdi;
  logic       update;
  logic       sdo;
  logic [1:0] quad;
  logic [4:0] code;

  int    checks = 0;
  int    unknown_bits = 0;
  int    wrong_bits = 0;
  string scenario = "power-up";

  phase_control control (.clk, .rst_n, .sdi, .update, .sdo, .quad, .code);

  task automatic check_reset_state();
    logic [7:0] outputs;
    outputs = {sdo, quad, code};
    checks++;
    for (int b = 0; b < 8; b++)
      if ($isunknown(outputs[b]))
        unknown_bits++;
      else if (outputs[b] !== 1'b0)
        wrong_bits++;
    if (outputs !== 8'b0)
      $display("FAIL %0d ns, %s: sdo %b quad %b code %b", $time, scenario, sdo, quad, code);
  endtask

  task automatic clock_cycles(input int count);
    repeat (count) begin
      #5 clk = 1'b1;
      #1 check_reset_state();
      #4 clk = 1'b0;
      #1 check_reset_state();
    end
  endtask

  task automatic drive_inputs(input logic data, input logic strobe);
    sdi = data;
    update = strobe;
    #1 check_reset_state();
  endtask

  // reset asserted from a loaded word while sdi and update are unknown
  task automatic reset_with_unknown_inputs();
    sdi = 1'bx;
    update = 1'bx;
    #2 rst_n = 1'b0;
    #1 check_reset_state();
  endtask

  // a word of ones in both registers, so the next reset has something to clear
  task automatic load_ones();
    logic [7:0] outputs;
    rst_n = 1'b1;
    sdi = 1'b1;
    update = 1'b0;
    repeat (7) begin
      #5 clk = 1'b1;
      #5 clk = 1'b0;
    end
    update = 1'b1;
    #5 clk = 1'b1;
    #5 clk = 1'b0;
    outputs = {sdo, quad, code};
    checks++;
    for (int b = 0; b < 8; b++)
      if (outputs[b] !== 1'b1)
        wrong_bits++;
    if (outputs !== 8'hff)
      $display("FAIL %0d ns, %s: word of ones not loaded, sdo %b quad %b code %b", $time, scenario, sdo, quad, code);
  endtask

  initial begin
    // inputs at X, clock stopped low
    #5 rst_n = 1'b0;
    #1 check_reset_state();

    scenario = "clock running, inputs at X";
    clock_cycles(4);

    scenario = "clock running, inputs at 0 and 1";
    for (int value = 0; value < 4; value++) begin
      drive_inputs(value[0], value[1]);
      clock_cycles(2);
    end

    scenario = "clock stopped high";
    #5 clk = 1'b1;
    drive_inputs(1'bx, 1'bx);
    drive_inputs(1'b1, 1'b1);
    #5 clk = 1'b0;
    check_reset_state();

    scenario = "reset from a loaded word, clock stopped low";
    load_ones();
    reset_with_unknown_inputs();
    drive_inputs(1'b1, 1'b1);

    scenario = "reset from a loaded word, clock stopped high";
    load_ones();
    #5 clk = 1'b1;
    reset_with_unknown_inputs();
    #2 clk = 1'b0;
    check_reset_state();

    scenario = "reset from a loaded word, clock running";
    load_ones();
    reset_with_unknown_inputs();
    clock_cycles(3);
    drive_inputs(1'b1, 1'b0);
    clock_cycles(3);

    $display("reset test: %0d checks, %0d unknown bits, %0d wrong bits", checks, unknown_bits, wrong_bits);
    $finish;
  end

endmodule
