// Flop to clock gate path whose gated clock clocks a second flop.
module gated_path (clk, din, se, dcap, dout);
  input clk;
  input din;
  input se;
  input dcap;
  output dout;

  wire en;
  wire gclk;

  DFFHQNx1_ASAP7_75t_R launch (.CLK(clk), .D(din), .QN(en));
  ICGx3_ASAP7_75t_R gate (.CLK(clk), .ENA(en), .SE(se), .GCLK(gclk));
  DFFHQNx1_ASAP7_75t_R capture (.CLK(gclk), .D(dcap), .QN(dout));
endmodule
