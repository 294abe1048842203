// Stand-in for the latch's model until make lib writes it, in its expected shape; the delays are made up.
`timescale 1ns/1ps
`celldefine
module eghv_dlhq_1 (D, GATE, Q);
  input D;
  input GATE;
  output Q;
  reg IQ;
  reg notifier;

  always @(D or GATE or notifier)
    if (GATE) IQ = D;
  assign Q = IQ;

  specify
    (D => Q) = (0.1875, 0.2101);
    (GATE => Q) = (0.2504, 0.2306);
    $setuphold(negedge GATE, D, 0.1, 0.05, notifier);
  endspecify
endmodule
`endcelldefine
