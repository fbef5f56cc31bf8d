VERSION 5.8 ;
DESIGN small ;
UNITS DISTANCE MICRONS 1000 ;
COMPONENTS 6 ;
    - first sa_xnor2_1 + PLACED ( 2760 2720 ) N ;
    - second sa_xor2_1 + PLACED ( 6900 2720 ) N ;
    - slice sa_cmpgt_1 + PLACED ( 11040 2720 ) N ;
    - tie sky130_fd_sc_hd__conb_1 + SOURCE TIMING + PLACED ( 2760 5440 ) FS ;
    - FILLER_0_0 sky130_fd_sc_hd__fill_1 + SOURCE DIST + PLACED ( 4600 5440 ) FS ;
    - TAP_0 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + PLACED ( 5060 5440 ) FS ;
END COMPONENTS
END DESIGN
