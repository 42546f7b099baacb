// Tiny netlist for the STA gate (char/sta.tcl): a VDDL-domain input enters through lsup_1 and an hd
// buffer drives the 1.8 V output port.
module sta_lsup (a, y);
  input a;
  output y;
  wire n1;
  lsup_1 u0 (.A(a), .X(n1));
  sky130_fd_sc_hd__buf_1 u1 (.A(n1), .X(y));
endmodule
