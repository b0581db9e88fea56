*SPEF "ieee 1481-1999"
*DESIGN "small"
*DATE "0"
*VENDOR "aproscal"
*PROGRAM "hand-written for PathSpiceTest"
*VERSION "1"
*DESIGN_FLOW "NAME_SCOPE LOCAL" "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER []
*T_UNIT 1 NS
*C_UNIT 1 FF
*R_UNIT 1 KOHM
*L_UNIT 1 HENRY

// A name map with an escaped hierarchical name and an escaped bus-like name.
*NAME_MAP
*1 u1
*2 sub/u2
*3 n1
*4 dpath\.a_reg\.out\[3\]
*5 in
*6 n2

*PORTS
in I

*D_NET *3 3.5
*CONN
*I *1:Y O *D sky130_fd_sc_hd__inv_1
*I *2:A I *D sky130_fd_sc_hd__nand2_1
*I *4:D I *D sky130_fd_sc_hd__dfxtp_1
*CAP
1 *1:Y 1.0
2 *3:1 1.5
3 *2:A 0.25
4 *4:D 0.25 // trailing comment
5 *3:1 *6:2 0.5
*RES
1 *1:Y *3:1 0.1
2 *3:1 *2:A 0.05
3 *3:1 *4:D 0.2
*END

*D_NET *5 2
*CONN
*P *5 I
*I *1:A I *D sky130_fd_sc_hd__inv_1
*CAP
1 *5 2
*RES
*END
