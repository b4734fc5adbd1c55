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

endmodule
