VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN drt_small ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 4600 8160 ) ;
ROW ROW_0 unit12t 0 0 N DO 10 BY 1 STEP 460 0 ;
ROW ROW_1 unit12t 0 4080 FS DO 10 BY 1 STEP 460 0 ;
COMPONENTS 12 ;
    - TAP_0_0 drt__tap_1 + SOURCE DIST + PLACED ( 0 0 ) N ;
    - nor_0 drt__nor2b_1 + PLACED ( 460 0 ) N ;
    - FILLER_0_6 drt__fill_1 + SOURCE DIST + PLACED ( 2760 0 ) N ;
    - FILLER_0_7 drt__fill_1 + SOURCE DIST + PLACED ( 3220 0 ) N ;
    - FILLER_0_8 drt__fill_1 + SOURCE DIST + PLACED ( 3680 0 ) N ;
    - TAP_0_9 drt__tap_1 + SOURCE DIST + PLACED ( 4140 0 ) N ;
    - TAP_1_0 drt__tap_1 + SOURCE DIST + PLACED ( 0 4080 ) FS ;
    - nor_1 drt__nor2b_1 + PLACED ( 460 4080 ) FS ;
    - FILLER_1_6 drt__fill_1 + SOURCE DIST + PLACED ( 2760 4080 ) FS ;
    - FILLER_1_7 drt__fill_1 + SOURCE DIST + PLACED ( 3220 4080 ) FS ;
    - FILLER_1_8 drt__fill_1 + SOURCE DIST + PLACED ( 3680 4080 ) FS ;
    - TAP_1_9 drt__tap_1 + SOURCE DIST + PLACED ( 4140 4080 ) FS ;
END COMPONENTS
NETS 2 ;
    - link ( nor_0 Y ) ( nor_1 A ) + USE SIGNAL
      + ROUTED met1 ( 0 0 ) ( 1000 * )
      NEW met2 ( 1000 0 ) ( * 2000 )
      NEW met1 ( 1000 0 ) M1M2_PR ;
    - open ( nor_0 A ) ( nor_1 B ) + USE SIGNAL ;
END NETS
END DESIGN
