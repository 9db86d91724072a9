// blk_fifo (issue 15 block set): an 8-deep, 8-bit shift-register FIFO. The head is word 0
// (dout); a read shifts every word one place towards the head, a write puts din into the
// first free word (the word after the shift when both happen). The words have no reset; the
// fill count is cleared by rst_n.
module blk_fifo (
    input        clk,
    input        rst_n,
    input        wr,
    input        rd,
    input  [7:0] din,
    output [7:0] dout,
    output       full,
    output       empty
);
    reg [7:0] w [0:7];
    reg [3:0] n;
    assign full  = n[3];
    assign empty = (n == 4'd0);
    assign dout  = w[0];
    wire do_rd = rd & ~empty;
    wire do_wr = wr & (~full | do_rd);
    wire [3:0] slot = do_rd ? n - 4'd1 : n;
    integer i;
    always @(posedge clk)
        for (i = 0; i < 8; i = i + 1)
            if (do_wr && slot == i) w[i] <= din;
            else if (do_rd)         w[i] <= (i < 7) ? w[i + 1] : w[i];
    always @(posedge clk or negedge rst_n)
        if (!rst_n) n <= 4'd0;
        else        n <= n + {3'd0, do_wr} - {3'd0, do_rd};
endmodule
