module alap_ctrl (a, b, y);
  input a;
  input b;
  output y;
  wire both;
  sg13g2_and2_1 gate_and (.A(a), .B(b), .X(both));
  sg13g2_inv_1 gate_inv (.A(both), .Y(y));
endmodule
