module central (IREF,
    ONE_A,
    ONE_A_N,
    ONE_Y0,
    ONE_Y0_N,
    ONE_Y1,
    ONE_Y1_N,
    VDD,
    VSS);
 input IREF;
 input ONE_A;
 input ONE_A_N;
 output ONE_Y0;
 output ONE_Y0_N;
 output ONE_Y1;
 output ONE_Y1_N;
 inout VDD;
 inout VSS;

 wire one_y;
 wire one_y_n;
 wire vbn;
 wire vbp;

 CML_BIAS bias (.IREF(IREF),
    .VBN(vbn),
    .VBP(vbp));
 CML_BUF_1 one_drive (.A(ONE_A),
    .A_N(ONE_A_N),
    .Y(one_y),
    .Y_N(one_y_n),
    .VBN(vbn),
    .VBP(vbp));
 CML_BUF_1 one_load0 (.A(one_y),
    .A_N(one_y_n),
    .Y(ONE_Y0),
    .Y_N(ONE_Y0_N),
    .VBN(vbn),
    .VBP(vbp));
 CML_BUF_1 one_load1 (.A(one_y_n),
    .A_N(one_y_n),
    .Y(ONE_Y1),
    .Y_N(ONE_Y1_N),
    .VBN(vbn),
    .VBP(vbp));
endmodule
