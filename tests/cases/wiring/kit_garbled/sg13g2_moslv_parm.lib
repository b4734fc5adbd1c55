* Parameter lines in the kit's form, with round values for a hand check
.model sg13g2_lv_nmos_psp psp103va             type          =  +1
+ toxo          =  '2.0e-09*sg13g2_lv_nmos_toxo'                                           epsroxo       =  4.0                         nsubo         =  1.0e+23
+ npo           =  4.6e+26                  npl           =  0.0                         toxovo = thick
+ toxovdo       =  2e-09                       lov           =  '3.0e-08 -((1-pre_layout)*9e-09 )'                                      lovd          =  0.0
.model sg13g2_lv_pmos_psp psp103va             type          =  -1
+ toxo          =  '9.9e-09*sg13g2_lv_pmos_toxo'                                           epsroxo       =  3.9
