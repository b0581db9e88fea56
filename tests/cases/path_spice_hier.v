// Hand-written for PathSpiceTest: a top module that keeps a submodule
// (bus port bound by a concatenation, an escaped port name), a constant and
// an assign, as OpenROAD writes a routed design that keeps a module.
module top (clk, a, y);
 input clk;
 input [1:0] a;
 output y;

 wire n1;
 wire \dpath.q[0] ;

 sub u_sub (.A({n1, a[0]}),
    .\CO[1] (y));
 sky130_fd_sc_hd__inv_1 u1 (.A(a[1]),
    .Y(n1));
 sky130_fd_sc_hd__dfxtp_1 \dpath.reg[0]$_DFF_P_  (.CLK(clk),
    .D(1'b0),
    .Q(\dpath.q[0] ));
endmodule
module sub (A, \CO[1] );
 input [1:0] A;
 output \CO[1] ;

 wire w;

 sky130_fd_sc_hd__nand2_1 u2 (.A(A[1]),
    .B(A[0]),
    .Y(w));
 assign \CO[1]  = w;
endmodule
