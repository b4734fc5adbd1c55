VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN central ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 198240 41580 ) ;
COMPONENTS 6 ;
    - FILLER_0_102 sg13g2_decap_8 + SOURCE DIST + PLACED ( 59040 11340 ) N ;
    - FILLER_1_9 sg13g2_fill_1 + SOURCE DIST + PLACED ( 62400 11340 ) N ;
    - bias CML_BIAS + PLACED ( 10080 11340 ) N ;
    - one_drive CML_BUF_1 + PLACED ( 10080 15120 ) FS ;
    - one_load0 CML_BUF_1 + PLACED ( 63840 15120 ) FS ;
    - one_load1 CML_BUF_1 + PLACED ( 10080 18900 ) N ;
END COMPONENTS
PINS 9 ;
    - IREF + NET IREF + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER Metal2 ( -100 -360 ) ( 100 360 )
        + PLACED ( 107040 41220 ) N ;
    - ONE_A + NET ONE_A + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER Metal2 ( -100 -360 ) ( 100 360 )
        + PLACED ( 99360 41220 ) N ;
    - ONE_A_N + NET ONE_A_N + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER Metal2 ( -100 -360 ) ( 100 360 )
        + PLACED ( 100320 41220 ) N ;
    - ONE_Y0 + NET ONE_Y0 + DIRECTION OUTPUT + USE SIGNAL
      + PORT
        + LAYER Metal2 ( -100 -360 ) ( 100 360 )
        + PLACED ( 101280 41220 ) N ;
    - ONE_Y0_N + NET ONE_Y0_N + DIRECTION OUTPUT + USE SIGNAL
      + PORT
        + LAYER Metal2 ( -100 -360 ) ( 100 360 )
        + PLACED ( 102240 41220 ) N ;
    - ONE_Y1 + NET ONE_Y1 + DIRECTION OUTPUT + USE SIGNAL
      + PORT
        + LAYER Metal2 ( -100 -360 ) ( 100 360 )
        + PLACED ( 103200 41220 ) N ;
    - ONE_Y1_N + NET ONE_Y1_N + DIRECTION OUTPUT + USE SIGNAL
      + PORT
        + LAYER Metal2 ( -100 -360 ) ( 100 360 )
        + PLACED ( 104160 41220 ) N ;
    - VDD + NET VDD + SPECIAL + DIRECTION INOUT + USE POWER
      + PORT
        + LAYER Metal5 ( -900 -900 ) ( 900 900 )
        + FIXED ( 5000 5000 ) N ;
    - VSS + NET VSS + SPECIAL + DIRECTION INOUT + USE GROUND
      + PORT
        + LAYER Metal5 ( -900 -900 ) ( 900 900 )
        + FIXED ( 8000 8000 ) N ;
END PINS
SPECIALNETS 2 ;
    - VDD ( PIN VDD ) ( one_load1 VDD ) ( one_load0 VDD ) ( one_drive VDD ) ( bias VDD )
      ( FILLER_0_102 VDD ) ( FILLER_1_9 VDD ) + USE POWER
      + ROUTED Metal1 440 + SHAPE FOLLOWPIN ( 4200 30240 ) ( 194040 30240 ) ;
    - VSS ( PIN VSS ) ( * VSS ) + USE GROUND
      + ROUTED Metal1 440 + SHAPE FOLLOWPIN ( 4200 26460 ) ( 194040 26460 ) ;
END SPECIALNETS
NETS 11 ;
    - IREF ( PIN IREF ) ( bias IREF ) + USE SIGNAL
      + ROUTED Metal2 ( 35760 15120 ) ( * 15540 0 ) ;
    - ONE_A ( PIN ONE_A ) ( one_drive A ) + USE SIGNAL ;
    - ONE_A_N ( PIN ONE_A_N ) ( one_drive A_N ) + USE SIGNAL ;
    - ONE_Y0 ( PIN ONE_Y0 ) ( one_load0 Y ) + USE SIGNAL ;
    - ONE_Y0_N ( PIN ONE_Y0_N ) ( one_load0 Y_N ) + USE SIGNAL ;
    - ONE_Y1 ( PIN ONE_Y1 ) ( one_load1 Y ) + USE SIGNAL ;
    - ONE_Y1_N ( PIN ONE_Y1_N ) ( one_load1 Y_N ) + USE SIGNAL ;
    - one_y ( one_drive Y ) ( one_load0 A ) ( one_load1 A ) ( one_load1 A_N ) + USE SIGNAL ;
    - one_y_n ( one_drive Y_N ) ( one_load0 A_N ) + USE SIGNAL ;
    - vbn ( bias VBN ) ( one_drive VBN ) ( one_load0 VBN ) ( one_load1 VBN ) + USE SIGNAL ;
    - vbp ( bias VBP ) ( one_drive VBP ) ( one_load0 VBP )
      ( one_load1 VBP ) + USE SIGNAL
      + ROUTED Metal3 ( 35760 15120 ) ( 40000 * ) ;
END NETS
END DESIGN
