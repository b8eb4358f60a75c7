VERSION 5.8 ;
DESIGN tiny ;
UNITS DISTANCE MICRONS 2000 ;
COMPONENTS 11 ;
    - clock_gate sg13g2_nand2_1 + PLACED ( 48000 48000 ) N ;
    - clkbuf_0_clk_n sg13g2_buf_4 + PLACED ( 52000 48000 ) N ;
    - core.state\[0\]$_DFF_PN0_ sg13g2_dfrbpq_1 + PLACED ( 60000 48000 ) N ;
    - core.state\[1\]$_DFF_PN0_ sg13g2_dfrbp_1 + PLACED ( 60000 55560 ) FS ;
    - _10_ sg13g2_tiehi + PLACED ( 70000 48000 ) N ;
    - _11_ sg13g2_buf_1 + PLACED ( 72000 48000 ) N ;
    - _12_ sg13g2_inv_1 + PLACED ( 74000 48000 ) N ;
    - FILLER_0_0 sg13g2_fill_8 + SOURCE DIST + PLACED ( 40320 40320 ) N ;
    - FILLER_0_1 sg13g2_fill_2 + SOURCE DIST + PLACED ( 48000 40320 ) N ;
    - FILLER_1_0 sg13g2_fill_2 + SOURCE DIST + PLACED ( 40320 47880 ) FS ;
    - FILLER_1_1 sg13g2_fill_1 + SOURCE DIST + PLACED ( 44160 47880 ) FS ;
END COMPONENTS
END DESIGN
