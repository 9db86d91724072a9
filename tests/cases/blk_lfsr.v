// blk_lfsr (issue 15 block set): a byte-wide scrambler. A 32-bit Galois LFSR
// (x^32 + x^22 + x^2 + x + 1) advances eight steps a clock; dout is din XOR the eight bits
// shifted out, registered. The state has no reset: `ld` loads it from seed (an enable
// register), as a scrambler's seed is loaded.
module blk_lfsr (
    input             clk,
    input             ld,
    input      [31:0] seed,
    input       [7:0] din,
    output reg  [7:0] dout,
    output     [31:0] state
);
    reg [31:0] s;
    assign state = s;
    reg [31:0] n;
    reg  [7:0] k;
    integer i;
    always @(*) begin
        n = s;
        for (i = 0; i < 8; i = i + 1) begin
            k[i] = n[31];
            n = {n[30:0], 1'b0} ^ (n[31] ? 32'h0040_0007 : 32'h0);
        end
    end
    always @(posedge clk) begin
        s    <= ld ? seed : n;
        dout <= din ^ k;
    end
endmodule
