// =============================================================================
// tile_stand_in.v : small mapped tile for the flow before the generator
// =============================================================================
//
// Stands in for the output of block/switchbox.py in the flow's tests.

module tile_stand_in (
    input  [1:0] N_IN,
    input  [1:0] E_IN,
    input  [1:0] S_IN,
    input  [1:0] W_IN,
    output [1:0] N_OUT,
    output [1:0] E_OUT,
    output [1:0] S_OUT,
    output [1:0] W_OUT,
    input  [3:0] FRAME_DATA,
    input  [3:0] FRAME_STROBE
);

    wire [15:0] bits;
    wire        n_in_b;
    wire        s_in_b;

    // Inverted copies
    tl_inv_1 inv_n (.A(N_IN[0]), .Y(n_in_b));
    tl_inv_1 inv_s (.A(S_IN[0]), .Y(s_in_b));

    // Configuration bits, four frames of four
    tl_cfglat_1 bit_0  (.D(FRAME_DATA[0]), .GATE(FRAME_STROBE[0]), .Q(bits[0]));
    tl_cfglat_1 bit_1  (.D(FRAME_DATA[1]), .GATE(FRAME_STROBE[0]), .Q(bits[1]));
    tl_cfglat_1 bit_2  (.D(FRAME_DATA[2]), .GATE(FRAME_STROBE[0]), .Q(bits[2]));
    tl_cfglat_1 bit_3  (.D(FRAME_DATA[3]), .GATE(FRAME_STROBE[0]), .Q(bits[3]));
    tl_cfglat_1 bit_4  (.D(FRAME_DATA[0]), .GATE(FRAME_STROBE[1]), .Q(bits[4]));
    tl_cfglat_1 bit_5  (.D(FRAME_DATA[1]), .GATE(FRAME_STROBE[1]), .Q(bits[5]));
    tl_cfglat_1 bit_6  (.D(FRAME_DATA[2]), .GATE(FRAME_STROBE[1]), .Q(bits[6]));
    tl_cfglat_1 bit_7  (.D(FRAME_DATA[3]), .GATE(FRAME_STROBE[1]), .Q(bits[7]));
    tl_cfglat_1 bit_8  (.D(FRAME_DATA[0]), .GATE(FRAME_STROBE[2]), .Q(bits[8]));
    tl_cfglat_1 bit_9  (.D(FRAME_DATA[1]), .GATE(FRAME_STROBE[2]), .Q(bits[9]));
    tl_cfglat_1 bit_10 (.D(FRAME_DATA[2]), .GATE(FRAME_STROBE[2]), .Q(bits[10]));
    tl_cfglat_1 bit_11 (.D(FRAME_DATA[3]), .GATE(FRAME_STROBE[2]), .Q(bits[11]));
    tl_cfglat_1 bit_12 (.D(FRAME_DATA[0]), .GATE(FRAME_STROBE[3]), .Q(bits[12]));
    tl_cfglat_1 bit_13 (.D(FRAME_DATA[1]), .GATE(FRAME_STROBE[3]), .Q(bits[13]));
    tl_cfglat_1 bit_14 (.D(FRAME_DATA[2]), .GATE(FRAME_STROBE[3]), .Q(bits[14]));
    tl_cfglat_1 bit_15 (.D(FRAME_DATA[3]), .GATE(FRAME_STROBE[3]), .Q(bits[15]));

    // Outgoing tracks
    tl_mux4_1 mux_n0 (.A0(E_IN[0]), .A1(S_IN[0]), .A2(W_IN[0]), .A3(s_in_b),  .S0(bits[0]),  .S1(bits[1]),  .X(N_OUT[0]));
    tl_mux4_1 mux_n1 (.A0(E_IN[1]), .A1(S_IN[1]), .A2(W_IN[1]), .A3(S_IN[0]), .S0(bits[2]),  .S1(bits[3]),  .X(N_OUT[1]));
    tl_mux4_1 mux_e0 (.A0(S_IN[0]), .A1(W_IN[0]), .A2(N_IN[0]), .A3(W_IN[1]), .S0(bits[4]),  .S1(bits[5]),  .X(E_OUT[0]));
    tl_mux4_1 mux_e1 (.A0(S_IN[1]), .A1(W_IN[1]), .A2(N_IN[1]), .A3(W_IN[0]), .S0(bits[6]),  .S1(bits[7]),  .X(E_OUT[1]));
    tl_mux4_1 mux_s0 (.A0(W_IN[0]), .A1(N_IN[0]), .A2(E_IN[0]), .A3(n_in_b),  .S0(bits[8]),  .S1(bits[9]),  .X(S_OUT[0]));
    tl_mux4_1 mux_s1 (.A0(W_IN[1]), .A1(N_IN[1]), .A2(E_IN[1]), .A3(N_IN[0]), .S0(bits[10]), .S1(bits[11]), .X(S_OUT[1]));
    tl_mux4_1 mux_w0 (.A0(N_IN[0]), .A1(E_IN[0]), .A2(S_IN[0]), .A3(E_IN[1]), .S0(bits[12]), .S1(bits[13]), .X(W_OUT[0]));
    tl_mux4_1 mux_w1 (.A0(N_IN[1]), .A1(E_IN[1]), .A2(S_IN[1]), .A3(E_IN[0]), .S0(bits[14]), .S1(bits[15]), .X(W_OUT[1]));

endmodule
