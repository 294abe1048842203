// eghv_lgcp_1 in Icarus: enabled, gated, the enable moving while CLK is high, each GCLK change printed in ns
`timescale 1ns/1ps
module clock_gate_tb;
  reg clk, gate;
  wire gclk;

  eghv_lgcp_1 dut (.CLK(clk), .GATE(gate), .GCLK(gclk));

  always @(gclk)
    $display("gclk %0.4f %b", $realtime, gclk);

  initial begin
    clk = 0;
    gate = 1;
    #10 clk = 1;
    #10 clk = 0;
    #5 gate = 0;
    #5 clk = 1;
    #5 gate = 1;
    #5 clk = 0;
    #10 clk = 1;
    #5 gate = 0;
    #5 clk = 0;
    #10 clk = 1;
    #10 $finish;
  end
endmodule
