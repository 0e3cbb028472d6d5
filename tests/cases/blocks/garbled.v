// An instance line cut short
module garbled (a);
  input a;
  tilco_celem2_1 c0 (.A(a), .B(a),
endmodule
