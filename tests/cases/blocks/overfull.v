// An inverter that runs one site past a row of 14 sites
module overfull (a);
  input a;
  tilco_celem2_1 c0 (.A(a), .B(a), .Y());
  tilco_inv_2 i0 (.A(a), .Y());
endmodule
