VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN area_case ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 16000 7000 ) ;
ROW ROW_0 TarnSite 960 2100 N DO 30 BY 1 STEP 480 0 ;
ROW ROW_1 TarnSite 960 4200 FS DO 30 BY 1 STEP 480 0 ;
COMPONENTS 9 ;
    - tap_0 tl_tap_1 + PLACED ( 960 2100 ) N ;
    - mux tl_mux4_1 + PLACED ( 1920 2100 ) N ;
    - fill_0 tl_fill_1 + PLACED ( 13440 2100 ) N ;
    - fill_1 tl_fill_1 + PLACED ( 13920 2100 ) N ;
    - fill_2 tl_fill_1 + PLACED ( 14400 2100 ) N ;
    - tap_1 tl_tap_1 + PLACED ( 960 4200 ) FS ;
    - inv tl_inv_1 + PLACED ( 1920 4200 ) FS ;
    - tap_2 tl_tap_1 + PLACED ( 3840 4200 ) FS ;
    - tap_3 tl_tap_1 + PLACED ( 4800 4200 ) FS ;
END COMPONENTS
END DESIGN
