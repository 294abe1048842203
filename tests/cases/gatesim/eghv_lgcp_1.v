// Clock gate model in a compact form with made-up delays and limits, so that the figures of the tests do not move with each characterisation
`timescale 1ns/1ps
module eghv_lgcp_1 (CLK, GATE, GCLK);
    input CLK, GATE;
    output GCLK;
    reg IQ, notifier;
    always @(CLK or GATE) if (!CLK) IQ = GATE;
    always @(notifier) IQ = 1'bx;
    assign GCLK = CLK & IQ;
    specify
        (CLK => GCLK) = (0.30, 0.25);
        $setuphold(posedge CLK, posedge GATE, 0.2, -0.1, notifier);
        $setuphold(posedge CLK, negedge GATE, 0.25, -0.12, notifier);
    endspecify
endmodule
