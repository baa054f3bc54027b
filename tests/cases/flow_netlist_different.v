module alap_ctrl (a, b, y);
  input a;
  input b;
  output y;
  sg13g2_nor2_1 _1_ (.A(a), .B(b), .Y(y));
endmodule
