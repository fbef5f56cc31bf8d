VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN rangecmp6 ;
UNITS DISTANCE MICRONS 1000 ;
COMPONENTS 33 ;
    - input1 sky130_fd_sc_hd__buf_2 + PLACED ( 2760 2720 ) N ;
    - input2 sky130_fd_sc_hd__buf_2 + PLACED ( 3220 2720 ) N ;
    - input3 sky130_fd_sc_hd__buf_2 + PLACED ( 3680 2720 ) N ;
    - input4 sky130_fd_sc_hd__buf_2 + PLACED ( 4140 2720 ) N ;
    - input5 sky130_fd_sc_hd__buf_2 + PLACED ( 4600 2720 ) N ;
    - input6 sky130_fd_sc_hd__buf_2 + PLACED ( 5060 2720 ) N ;
    - slice\[5\].cmp sa_cmpgt_1 + PLACED ( 5520 2720 ) N ;
    - slice\[5\].cmp_1 sky130_fd_sc_hd__conb_1 + PLACED ( 5980 2720 ) N ;
    - slice\[5\].cmp_2 sky130_fd_sc_hd__conb_1 + PLACED ( 6440 2720 ) N ;
    - slice\[5\].cmp_3 sky130_fd_sc_hd__conb_1 + PLACED ( 6900 2720 ) N ;
    - slice\[4\].cmp sa_cmpgt_1 + PLACED ( 7360 2720 ) N ;
    - slice\[4\].cmp_4 sky130_fd_sc_hd__conb_1 + PLACED ( 7820 2720 ) N ;
    - slice\[3\].cmp sa_cmpgt_1 + PLACED ( 8280 2720 ) N ;
    - slice\[3\].cmp_5 sky130_fd_sc_hd__conb_1 + PLACED ( 8740 2720 ) N ;
    - slice\[2\].cmp sa_cmpgt_1 + PLACED ( 9200 2720 ) N ;
    - slice\[2\].cmp_6 sky130_fd_sc_hd__conb_1 + PLACED ( 9660 2720 ) N ;
    - slice\[1\].cmp sa_cmpgt_1 + PLACED ( 10120 2720 ) N ;
    - slice\[1\].cmp_7 sky130_fd_sc_hd__conb_1 + PLACED ( 10580 2720 ) N ;
    - slice\[0\].cmp sa_cmpgt_1 + PLACED ( 11040 2720 ) N ;
    - slice\[0\].cmp_8 sky130_fd_sc_hd__conb_1 + PLACED ( 11500 2720 ) N ;
    - _2_ sky130_fd_sc_hd__or2_1 + PLACED ( 2760 5440 ) N ;
    - top_group sa_eq2_1 + PLACED ( 3220 5440 ) N ;
    - top_group_9 sky130_fd_sc_hd__conb_1 + PLACED ( 3680 5440 ) N ;
    - top_group_10 sky130_fd_sc_hd__conb_1 + PLACED ( 4140 5440 ) N ;
    - par01 sa_xnor2_1 + PLACED ( 4600 5440 ) N ;
    - par23 sa_xnor2_1 + PLACED ( 5060 5440 ) N ;
    - par45 sa_xor2_1 + PLACED ( 5520 5440 ) N ;
    - par0123 sa_xor2_1 + PLACED ( 5980 5440 ) N ;
    - par_out sa_xor2_1 + PLACED ( 6440 5440 ) N ;
    - FILLER_0_0 sky130_fd_sc_hd__fill_1 + PLACED ( 6900 5440 ) N ;
    - FILLER_0_1 sky130_fd_sc_hd__fill_1 + PLACED ( 7360 5440 ) N ;
    - TAP_0 sky130_fd_sc_hd__tapvpwrvgnd_1 + PLACED ( 7820 5440 ) N ;
    - DECAP_0 sky130_fd_sc_hd__decap_3 + PLACED ( 8280 5440 ) N ;
END COMPONENTS
END DESIGN
