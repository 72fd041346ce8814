// fb edge counter, read on refclk.
// The counter runs on fb and keeps a Gray copy in its own register, so a refclk sample taken
// while it moves is off by one edge at most. The refclk side passes the Gray code through two
// flops and turns it back into binary. A count is the difference of two readings, so
// the crossing delay of about two refclk cycles drops out.
module alsring_edge_counter #(
    parameter int WIDTH = 8
) (
    input  logic             fb,
    input  logic             fb_rst_n,
    input  logic             refclk,
    input  logic             ref_rst_n,
    output logic [WIDTH-1:0] edges
);

    logic [WIDTH-1:0] binary;
    logic [WIDTH-1:0] binary_next;
    logic [WIDTH-1:0] gray;
    logic [WIDTH-1:0] gray_sync;
    logic [WIDTH-1:0] decoded;

    // fb side
    assign binary_next = binary + 1'b1;

    always_ff @(posedge fb or negedge fb_rst_n) begin
        if (!fb_rst_n) begin
            binary <= '0;
            gray   <= '0;
        end else begin
            binary <= binary_next;
            gray   <= binary_next ^ (binary_next >> 1);
        end
    end

    // crossing
    alsring_sync #(.WIDTH(WIDTH)) gray_crossing (
        .clk  (refclk),
        .rst_n(ref_rst_n),
        .d    (gray),
        .q    (gray_sync)
    );

    // Gray to binary
    always_comb begin
        for (int i = 0; i < WIDTH; i++)
            decoded[i] = ^(gray_sync >> i);
    end

    always_ff @(posedge refclk or negedge ref_rst_n) begin
        if (!ref_rst_n)
            edges <= '0;
        else
            edges <= decoded;
    end

endmodule
