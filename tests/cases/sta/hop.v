// =============================================================================
// hop.v : one MUX4 hop for the timing tests
// =============================================================================

module hop (W_IN, D0, D1, D2, S0, S1, E_OUT);
  input W_IN, D0, D1, D2, S0, S1;
  output E_OUT;

  tl_mux4_1 mux (.A0(D0), .A1(D1), .A2(D2), .A3(W_IN), .S0(S0), .S1(S1), .X(E_OUT));
endmodule
