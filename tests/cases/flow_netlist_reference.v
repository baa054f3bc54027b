module alap_ctrl (a, b, y);
  input a;
  input b;
  output y;
  sg13g2_nand2_1 _1_ (.A(a), .B(b), .Y(y));
endmodule
