// Flop to latch to flop path whose data reaches the latch while it is transparent.
module borrow_path (clk, lclk, din, dout);
  input clk;
  input lclk;
  input din;
  output dout;

  wire q1n;
  wire lq;

  DFFHQNx1_ASAP7_75t_R launch (.CLK(clk), .D(din), .QN(q1n));
  DHLx1_ASAP7_75t_R borrow (.CLK(lclk), .D(q1n), .Q(lq));
  DFFHQNx1_ASAP7_75t_R capture (.CLK(clk), .D(lq), .QN(dout));
endmodule
