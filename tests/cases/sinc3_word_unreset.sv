// Stand-in for bd_sinc3 in the reset test: a counter that pulses valid every 128 or 256 clocks, and
// a word register that reset does not clear, so word stays unknown until the first pulse loads it.
module bd_sinc3 (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               mode,
  input  logic               bs,
  output logic signed [25:0] word,
  output logic               valid
);
  logic [7:0] count;
  logic       last;

  assign last = mode ? (count == 8'd255) : (count[6:0] == 7'd127);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      count <= '0;
      valid <= 1'b0;
    end else begin
      count <= last ? 8'd0 : count + 8'd1;
      valid <= last;
    end

  // no reset: the slip this stand-in carries
  always_ff @(posedge clk)
    if (last) word <= {25'd0, bs};
endmodule
