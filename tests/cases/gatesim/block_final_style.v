// Test block in the layout of OpenROAD's write_verilog, with tap instances
module block (east0,
    east1,
    east2,
    east3,
    east4,
    north0,
    north1,
    north2,
    north3,
    north4,
    south0,
    south1,
    south2,
    south3,
    south4,
    west0,
    west1,
    west2);
 output east0;
 output east1;
 output east2;
 output east3;
 output east4;
 input north0;
 output north1;
 output north2;
 output north3;
 output north4;
 input south0;
 output south1;
 output south2;
 output south3;
 output south4;
 input west0;
 input west1;
 output west2;

 wire a0;
 wire a1;
 wire a2;
 wire a3;
 wire b0;
 wire b1;
 wire b2;
 wire c0;
 wire c1;
 wire c2;
 wire c3;
 wire d0;
 wire d1;
 wire d2;
 wire d3;
 wire d4;

 eghv_tap TAP_TAPCELL_ROW_0_0 ();
 eghv_tap TAP_TAPCELL_ROW_1_0 ();
 eghv_tap TAP_TAPCELL_ROW_2_0 ();
 eghv_lsup_adapt_1 lsa (.A(west0),
    .X(a0));
 eghv_lsup_adapt_1 lsb (.A(west1),
    .X(b0));
 eghv_lsup_adapt_1 lsc (.A(north0),
    .X(c0));
 eghv_lsup_adapt_1 lsd (.A(south0),
    .X(d0));
 eghv_inv_1 ua0 (.A(a0),
    .Y(a1));
 eghv_inv_1 ua1 (.A(a1),
    .Y(a2));
 eghv_inv_1 ua2 (.A(a2),
    .Y(a3));
 eghv_inv_1 ua3 (.A(a3),
    .Y(east0));
 eghv_inv_1 ub0 (.A(b0),
    .Y(b1));
 eghv_inv_1 ub1 (.A(b1),
    .Y(east1));
 eghv_inv_1 ub2 (.A(b1),
    .Y(b2));
 eghv_inv_1 ub3 (.A(b2),
    .Y(north1));
 eghv_inv_1 uc0 (.A(c0),
    .Y(c1));
 eghv_inv_1 uc1 (.A(c1),
    .Y(c2));
 eghv_inv_1 uc2 (.A(c1),
    .Y(south1));
 eghv_inv_1 uc3 (.A(c1),
    .Y(c3));
 eghv_inv_1 uc4 (.A(c2),
    .Y(north2));
 eghv_inv_1 uc5 (.A(c3),
    .Y(east2));
 eghv_lgcp_1 ucg (.CLK(b2),
    .GATE(c2),
    .GCLK(north4));
 eghv_inv_1 ud0 (.A(d0),
    .Y(d1));
 eghv_inv_1 ud1 (.A(d1),
    .Y(d2));
 eghv_inv_1 ud2 (.A(d2),
    .Y(south2));
 eghv_inv_1 ud3 (.A(d2),
    .Y(d3));
 eghv_inv_1 ud4 (.A(d2),
    .Y(d4));
 eghv_inv_1 ud5 (.A(d2),
    .Y(west2));
 eghv_inv_1 ud6 (.A(d3),
    .Y(north3));
 eghv_inv_1 ud7 (.A(d4),
    .Y(south3));
 eghv_dlhq_1 ul0 (.D(a2),
    .GATE(b1),
    .Q(east3));
 eghv_dlhq_1 ul1 (.D(a3),
    .GATE(north4),
    .Q(east4));
 eghv_dlhq_1 ul2 (.D(d4),
    .GATE(north4),
    .Q(south4));
endmodule
