// test cell models: ports and directions only
module tc_inv (Y, A);
  output Y;
  input A;
  not (Y, A);
endmodule
module tc_and2 (X, A, B);
  output X;
  input A, B;
  and (X, A, B);
endmodule
module tc_or2 (X, A, B);
  output X;
  input A, B;
  or (X, A, B);
endmodule
