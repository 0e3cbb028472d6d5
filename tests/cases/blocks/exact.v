// Two rows of 15 sites: a C-element and an inverter each
module exact (a, y);
  input a;
  output y;
  wire n0;
  tilco_celem2_1 c0 (.A(a), .B(a), .Y(n0));
  tilco_inv_2 i0 (.A(n0), .Y(y));
  tilco_inv_2 i1 (.A(a), .Y());
  tilco_celem2_1 c1 (.A(a), .B(a), .Y());
endmodule
