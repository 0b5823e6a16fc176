// One s2e cell between ports, for OpenSTA's checks of D (tests/timing.test).
module s2e_alone (D, PC1, Y, Y_N);
  input D, PC1;
  output Y, Y_N;
  asqual__s2e_1 g_in (.D(D), .PC(PC1), .Y(Y), .Y_N(Y_N));
endmodule
