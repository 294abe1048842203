// Stand-in for the latch's model until make lib writes it, in the shape of the characteriser's; the delays are made up.
`timescale 1ns/1ps
`celldefine
module eghv_dlhq_1 (D, GATE, Q);
  input D;
  input GATE;
  output Q;

  reg IQ;
  reg notifier;

  always @(D or GATE)
    if (GATE)
      IQ = D;

  // a setup or hold violation leaves the state unknown
  always @(notifier)
    IQ = 1'bx;

  assign Q = IQ;

  specify
    (D => Q) = (0.1875, 0.2101);
    (posedge GATE => (Q +: D)) = (0.2504, 0.2306);
    $setuphold(negedge GATE, posedge D, 0.1, -0.05, notifier);
    $setuphold(negedge GATE, negedge D, 0.12, -0.06, notifier);
  endspecify
endmodule
`endcelldefine
