`timescale 1ns / 1ps

module bd_sinc3_tb;

  localparam real PERIOD = 390.625;

  logic               clk = 1'b0;
  logic               rst_n = 1'b0;
  logic               mode = 1'b0;
  logic               bs = 1'b0;
  logic signed [25:0] word;
  logic               valid;

  string path;
  int    file, mode_value, bit_value, edges;

  bd_sinc3 dut (.clk, .rst_n, .mode, .bs, .word, .valid);

  always #(PERIOD / 2) clk = ~clk;

  // words, read mid-cycle; an unknown valid prints too
  always @(negedge clk)
    if (valid !== 1'b0) $display("word %b %b", valid, word);

  initial begin
    if (!$value$plusargs("bits=%s", path) || !$value$plusargs("mode=%d", mode_value))
      $fatal(1, "usage: vvp bench.vvp +bits=FILE +mode=0|1");
    if (mode_value != 0 && mode_value != 1) $fatal(1, "mode %0d: 0 or 1", mode_value);
    mode = mode_value[0];
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open %s", path);

    // reset for three clocks, released mid-cycle
    repeat (3) @(posedge clk);
    @(negedge clk) rst_n = 1'b1;

    // bs moves 5 ns after each rising edge, as the latch's output does after p1
    edges = 0;
    while ($fscanf(file, "%d", bit_value) == 1) begin
      if (bit_value != 0 && bit_value != 1) $fatal(1, "bit %0d at line %0d", bit_value, edges + 1);
      bs = bit_value[0];
      @(posedge clk);
      edges++;
      #5;
    end
    $fclose(file);

    @(negedge clk);
    #1 $display("done %0d", edges);
    $finish;
  end

endmodule
