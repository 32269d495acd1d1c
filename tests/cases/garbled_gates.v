module tiny(clk, q);
  input clk;
  output q;
  sky130_fd_sc_hd__inv_1 _0_ (
    .A(clk),
    .Y(q)
