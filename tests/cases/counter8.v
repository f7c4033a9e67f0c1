// ==========================================================================================
// counter8.v  8-bit counter with enable, the design mapped
// ==========================================================================================

module counter8 (
    input  wire       clock,
    input  wire       reset,
    input  wire       enable,
    output reg  [7:0] count
);

    // synchronous reset
    always @(posedge clock) begin
        if (reset)
            count <= 8'd0;
        else if (enable)
            count <= count + 8'd1;
    end

endmodule
