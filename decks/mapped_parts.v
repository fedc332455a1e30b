// Register with a load enable and one latch of each phase, for mapping onto our library.
module enable_register (clk, load, d, q);
  input clk;
  input load;
  input [7:0] d;
  output reg [7:0] q;

  always @(posedge clk)
    if (load)
      q <= d;
endmodule

module latch_high (clk, d, q);
  input clk;
  input d;
  output reg q;

  always @*
    if (clk)
      q = d;
endmodule

module latch_low (clk, d, q);
  input clk;
  input d;
  output reg q;

  always @*
    if (!clk)
      q = d;
endmodule
