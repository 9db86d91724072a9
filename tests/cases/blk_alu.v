// blk_alu (issue 15 block set): a 16-bit ALU between registers. Operands and the operation
// are registered (asynchronous clear), the result and the flags (zero, carry, negative)
// are registered: the critical path runs register to register through the adder.
module blk_alu (
    input             clk,
    input             rst_n,
    input      [15:0] a,
    input      [15:0] b,
    input       [2:0] op,
    output reg [15:0] y,
    output reg        zf,
    output reg        cf,
    output reg        nf
);
    reg [15:0] ra, rb;
    reg  [2:0] rop;
    always @(posedge clk or negedge rst_n)
        if (!rst_n) begin ra <= 0; rb <= 0; rop <= 0; end
        else begin ra <= a; rb <= b; rop <= op; end

    reg [16:0] r;
    always @(*)
        case (rop)
            3'd0: r = {1'b0, ra} + {1'b0, rb};
            3'd1: r = {1'b0, ra} - {1'b0, rb};
            3'd2: r = {1'b0, ra & rb};
            3'd3: r = {1'b0, ra | rb};
            3'd4: r = {1'b0, ra ^ rb};
            3'd5: r = {ra, 1'b0};
            3'd6: r = {ra[0], 1'b0, ra[15:1]};
            default: r = {16'd0, $signed(ra) < $signed(rb)};
        endcase

    always @(posedge clk or negedge rst_n)
        if (!rst_n) begin y <= 0; zf <= 0; cf <= 0; nf <= 0; end
        else begin y <= r[15:0]; zf <= (r[15:0] == 16'd0); cf <= r[16]; nf <= r[15]; end
endmodule
