// bd_sinc3: third-order CIC decimator for the botdelta bitstream
module bd_sinc3 (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               mode,
  input  logic               bs,
  output logic signed [25:0] word,
  output logic               valid
);

  // 3 log2(256) bits of growth on a +-1 input fit 26 bits; the integrators wrap, and the
  // combs' differences undo the wrap exactly
  localparam int W = 26;

  logic              bs_q;
  logic [7:0]        count;
  logic signed [W-1:0] int1, int2, int3;
  logic signed [W-1:0] comb1_q, comb2_q, comb3_q;
  logic signed [W-1:0] diff1, diff2, diff3;
  logic              last;

  // bs changes after p1 rises, so the rising edge of clk takes the previous decision
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) bs_q <= 1'b0;
    else        bs_q <= bs;

  // integrators on +-1
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      int1 <= '0;
      int2 <= '0;
      int3 <= '0;
    end else begin
      int1 <= int1 + (bs_q ? W'(1) : -W'(1));
      int2 <= int2 + int1;
      int3 <= int3 + int2;
    end

  // decimation count, 128 in mode 0 and 256 in mode 1
  assign last = mode ? (count == 8'd255) : (count[6:0] == 7'd127);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)    count <= '0;
    else if (last) count <= '0;
    else           count <= count + 8'd1;

  // combs at the output rate
  assign diff1 = int3  - comb1_q;
  assign diff2 = diff1 - comb2_q;
  assign diff3 = diff2 - comb3_q;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      comb1_q <= '0;
      comb2_q <= '0;
      comb3_q <= '0;
      word    <= '0;
      valid   <= 1'b0;
    end else begin
      valid <= last;
      if (last) begin
        comb1_q <= int3;
        comb2_q <= diff1;
        comb3_q <= diff2;
        // R^3 is 2^21 in mode 0 and 2^24 in mode 1: Mode A is shifted up by 3
        word    <= mode ? diff3 : (diff3 <<< 3);
      end
    end

endmodule
