// ==========================================================================================
// sky130_fd_sc_hd_udp.v  the kit's primitives as modules for Yosys
// ==========================================================================================

// Yosys reads no user-defined primitive, so each one that the library's cells instantiate
// in the kit's functional Verilog is a module here, of the same name. The cells connect
// them by position, so the ports keep the primitive's order, output first.

// two-input multiplexer
module sky130_fd_sc_hd__udp_mux_2to1 (X, A0, A1, S);
    output X;
    input  A0;
    input  A1;
    input  S;

    assign X = S ? A1 : A0;
endmodule

// two-input multiplexer, inverted
module sky130_fd_sc_hd__udp_mux_2to1_N (Y, A0, A1, S);
    output Y;
    input  A0;
    input  A1;
    input  S;

    assign Y = ~(S ? A1 : A0);
endmodule

// rising-edge D flip-flop
module sky130_fd_sc_hd__udp_dff$P (Q, D, CLK);
    output reg Q;
    input      D;
    input      CLK;

    always @(posedge CLK)
        Q <= D;
endmodule
