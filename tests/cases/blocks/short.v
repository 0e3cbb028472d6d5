// A last row that ends four sites short
module short (a);
  input a;
  tilco_celem2_1 c0 (.A(a), .B(a), .Y());
  tilco_inv_2 i0 (.A(a), .Y());
  tilco_celem2_1 c1 (.A(a), .B(a), .Y());
endmodule
