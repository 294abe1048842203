// eghv_dlhq_1 in Icarus: transparent, held and opening, each Q change printed in ns
`timescale 1ns/1ps
module latch_tb;
  reg d, gate;
  wire q;

  eghv_dlhq_1 dut (.D(d), .GATE(gate), .Q(q));

  always @(q)
    $display("q %0.4f %b", $realtime, q);

  initial begin
    gate = 1;
    d = 0;
    #10 d = 1;
    #10 d = 0;
    #10 gate = 0;
    #10 d = 1;
    #10 gate = 1;
    #10 gate = 0;
    #10 d = 0;
    #10 gate = 1;
    #10 $finish;
  end
endmodule
