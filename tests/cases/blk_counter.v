// blk_counter (issue 15 block set): a 16-bit up/down counter with count enable, an
// asynchronous clear (rst_n) and a wrap register `top` that an asynchronous active-low set
// (set_n) fills with ones and `ld` loads (an enable register). Counting up it wraps from top
// to 0, down from 0 to top; tc is the registered wrap flag.
module blk_counter (
    input             clk,
    input             rst_n,
    input             set_n,
    input             en,
    input             up,
    input             ld,
    input      [15:0] d,
    output reg [15:0] q,
    output reg        tc
);
    reg [15:0] top;
    always @(posedge clk or negedge set_n)
        if (!set_n)  top <= 16'hffff;
        else if (ld) top <= d;

    always @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            q  <= 16'd0;
            tc <= 1'b0;
        end else if (en) begin
            if (up) begin
                tc <= (q == top);
                q  <= (q == top) ? 16'd0 : q + 16'd1;
            end else begin
                tc <= (q == 16'd0);
                q  <= (q == 16'd0) ? top : q - 16'd1;
            end
        end
endmodule
