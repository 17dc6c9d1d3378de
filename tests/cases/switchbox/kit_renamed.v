// ==============================================================================
// tests/cases/switchbox/kit_renamed.v : kit modules with changed pins
// ==============================================================================

module sg13g2_mux4_1 (Z, A0, A1, A2, A3, S0, S1);
  output Z;
  input A0, A1, A2, A3, S0, S1;
endmodule

module sg13g2_dlhq_1 (Q, D, GATE, RESET_B);
  output Q;
  input D, GATE, RESET_B;
endmodule

module sg13g2_inv_1 (Y, A);
  output Y;
  input A;
endmodule

module sg13g2_undeclared_1 (Y, A);
  output Y;
endmodule
