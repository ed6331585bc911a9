`timescale 1ns / 1ps

module bd_sinc3_reset_tb;

  localparam real PERIOD = 390.625;
  localparam int  CYCLES = 1024;

  // the design's registers start at x, as Icarus leaves them
  logic               clk = 1'b0;
  logic               rst_n = 1'b1;
  logic               mode = 1'b0;
  logic               bs = 1'b0;
  logic signed [25:0] word;
  logic               valid;

  int   mode_value, unknowns = 0, unknowns_before = 0, edges = 0, pulses = 0;
  logic counting = 1'b0;

  bd_sinc3 dut (.clk, .rst_n, .mode, .bs, .word, .valid);

  always #(PERIOD / 2) clk = ~clk;

  always @(posedge clk) #5 bs = ~bs;

  function automatic int unknown_bits(input logic [26:0] value);
    int count = 0;
    for (int i = 0; i < 27; i++)
      if (value[i] !== 1'b0 && value[i] !== 1'b1) count++;
    return count;
  endfunction

  // both edges; from reset's fall on, every edge is counted
  always @(clk) begin
    if (counting) begin
      unknowns += unknown_bits({valid, word});
      edges++;
      if (clk && valid === 1'b1) pulses++;
    end else begin
      unknowns_before += unknown_bits({valid, word});
    end
  end

  initial begin
    if (!$value$plusargs("mode=%d", mode_value) || (mode_value != 0 && mode_value != 1))
      $fatal(1, "usage: vvp reset.vvp +mode=0|1");
    mode = mode_value[0];

    // four clocks with no reset, then reset for three
    repeat (4) @(posedge clk);
    @(negedge clk) #20 begin
      rst_n = 1'b0;
      counting = 1'b1;
    end
    repeat (3) @(posedge clk);
    @(negedge clk) rst_n = 1'b1;

    repeat (CYCLES) @(posedge clk);
    @(negedge clk);
    #1 $display("reset unknowns %0d edges %0d pulses %0d before %0d",
                unknowns, edges, pulses, unknowns_before);
    $finish;
  end

endmodule
