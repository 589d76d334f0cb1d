module div_count #(
    parameter int WIDTH = 8
) (
    input  logic             ref_clk,
    input  logic             ref_rst_n,
    input  logic             rst_n,
    input  logic             div_clk,
    output logic [WIDTH-1:0] count
);

    logic [WIDTH-1:0] binary;
    logic [WIDTH-1:0] binary_next;
    logic [WIDTH-1:0] gray;
    logic [WIDTH-1:0] gray_meta;
    logic [WIDTH-1:0] gray_sync;

    assign binary_next = binary + 1'b1;

    // gray code, so a sample taken during an increment is either the old or the new value.
    // The reset is released without a div_clk synchroniser, because a divider that is not yet dividing
    // would hold the counter in reset and lose its first edges. The first step from zero moves one bit,
    // so a release against a div_clk edge still leaves 0 or 1.
    always_ff @(posedge div_clk or negedge rst_n)
        if (!rst_n) begin
            binary <= '0;
            gray   <= '0;
        end else begin
            binary <= binary_next;
            gray   <= binary_next ^ (binary_next >> 1);
        end

    // synchroniser
    always_ff @(posedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n) begin
            gray_meta <= '0;
            gray_sync <= '0;
        end else begin
            gray_meta <= gray;
            gray_sync <= gray_meta;
        end

    always_comb
        for (int i = 0; i < WIDTH; i++)
            count[i] = ^(gray_sync >> i);

endmodule
