// A cell that no LEF file holds
module unknown_cell (a);
  input a;
  tilco_celem2_1 c0 (.A(a), .B(a), .Y());
  nokit_inv_1 i0 (.A(a), .Y());
endmodule
