// The RC paths of `validate`: every cell kind of the set on one path, the
// latch transparent, with real wires (RC networks in the SPEF and the deck)
// on every internal net: in -> three inverters -> buffer -> the A pins of the
// three isolation cells (each passing) -> latch D->Q -> out. Net n3 fans out
// to three sinks on wires of different lengths: the buffer u4 and two side
// branches (b1 -> out_b1, b2 -> out_b2), each a path of its own. The side
// inputs are ports held constant by the timing check (set_case_analysis) and
// by the transistor-level run.
module rc_chain (input in, input sleep, input sleep_b, input en, output out,
                 output out_b1, output out_b2);
  wire n1, n2, n3, n4, n5, n6, n7;
  sky130_fd_sc_hd__lpflow_clkinvkapwr_1 u1 (.A(in), .Y(n1));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_4 u2 (.A(n1), .Y(n2));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_8 u3 (.A(n2), .Y(n3));
  sky130_fd_sc_hd__lpflow_clkbufkapwr_2 u4 (.A(n3), .X(n4));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_1 b1 (.A(n3), .Y(out_b1));
  sky130_fd_sc_hd__lpflow_isobufsrc_4 b2 (.A(n3), .SLEEP(sleep), .X(out_b2));
  sky130_fd_sc_hd__lpflow_inputiso0p_1 u5 (.A(n4), .SLEEP(sleep), .X(n5));
  sky130_fd_sc_hd__lpflow_inputiso1n_1 u6 (.A(n5), .SLEEP_B(sleep_b), .X(n6));
  sky130_fd_sc_hd__lpflow_isobufsrc_4 u7 (.A(n6), .SLEEP(sleep), .X(n7));
  sky130_fd_sc_hd__lpflow_inputisolatch_1 u8 (.D(n7), .SLEEP_B(en), .Q(out));
endmodule
