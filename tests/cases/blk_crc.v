// blk_crc (issue 15 block set): CRC-32 (polynomial 0x04C11DB7, MSB first) over one data byte
// a clock. The register is preset to all ones by the asynchronous active-low rst_n (set
// flops) and by the synchronous init; en takes a byte.
module blk_crc (
    input             clk,
    input             rst_n,
    input             init,
    input             en,
    input       [7:0] d,
    output     [31:0] crc
);
    reg [31:0] c;
    assign crc = ~c;
    reg [31:0] n;
    integer i;
    always @(*) begin
        n = c;
        for (i = 7; i >= 0; i = i - 1)
            n = {n[30:0], 1'b0} ^ ((n[31] ^ d[i]) ? 32'h04C1_1DB7 : 32'h0);
    end
    always @(posedge clk or negedge rst_n)
        if (!rst_n)    c <= 32'hffff_ffff;
        else if (init) c <= 32'hffff_ffff;
        else if (en)   c <= n;
endmodule
