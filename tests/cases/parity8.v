// 8-bit parity (XOR reduction): the design Yosys maps with each written
// Liberty alone, and whose mapped netlist the validation times.
module parity8 (input [7:0] d, output p);
  assign p = ^d;
endmodule
