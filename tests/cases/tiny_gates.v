/* small flat netlist in the form that Yosys writes */
module tiny(clk, a, \b.in , q);
  input clk;
  wire clk;
  input [1:0] a;
  wire [1:0] a;
  input \b.in ;
  output q;
  wire q;
  wire _0_;
  wire _1_;
  wire vdd;
  // pins given out of the kit's order on purpose
  sky130_fd_sc_hd__nand2_1 _2_ (
    .Y(_0_),
    .B(\b.in ),
    .A(a[1])
  );
  sky130_fd_sc_hd__dfrtp_1 _3_ (
    .Q(q),
    .RESET_B(_1_),
    .D(vdd),
    .CLK(clk)
  );
  sky130_fd_sc_hd__inv_1 _4_ (
    .A(a[0]),
    .Y(_1_)
  );
  sky130_fd_sc_hd__conb_1 _5_ (
    .HI(vdd)
  );
  sky130_fd_sc_hd__inv_1 _6_ (
    .A(1'b1),
    .Y()
  );
endmodule
