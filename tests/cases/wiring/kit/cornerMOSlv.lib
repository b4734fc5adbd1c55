* Corner factors in the kit's form
.LIB mos_tt
  .param sg13g2_lv_nmos_toxo   = 1.1000
  .param sg13g2_lv_nmos_toxovo = 1.0000
.ENDL mos_tt

.LIB mos_ss
  .param sg13g2_lv_nmos_toxo   = 2.0000
  .param sg13g2_lv_nmos_toxovo = 2.0000
.ENDL mos_ss
