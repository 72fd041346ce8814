// Reference watchdog on fb.
// A 4-bit Gray counter on refclk is sampled on fb through two flops, and four fb samples in a
// row without a change set lost_fb. The top uses lost_fb directly to force the outputs, since
// the refclk side is frozen. lost_fb then holds until the counter moves again and the refclk side
// has taken the flag over, so that the sequencer cannot miss the event.
module alsring_watchdog (
    input  logic refclk,
    input  logic ref_rst_n,
    input  logic fb,
    input  logic fb_rst_n,
    output logic lost_fb,
    output logic lost_ref
);

    localparam logic [2:0] QUIET_LIMIT = 3'd4;

    logic [3:0] ref_count;
    logic [3:0] ref_count_next;
    logic [3:0] ref_gray;
    logic [3:0] gray_sync;
    logic [3:0] gray_last;
    logic       taken;
    logic       taken_sync;
    logic       armed;
    logic       moved;
    logic [2:0] quiet;

    // Count on the falling edge, so that in lock the code changes half a period away from the
    // fb edges that sample it. With four bits, an fb as slow as a fourteenth of refclk reads a
    // new code at every sample, and one up to four times faster reads one within any four.
    assign ref_count_next = ref_count + 1'b1;

    always_ff @(negedge refclk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            ref_count <= '0;
            ref_gray  <= '0;
        end else begin
            ref_count <= ref_count_next;
            ref_gray  <= ref_count_next ^ (ref_count_next >> 1);
        end
    end

    // fb side
    alsring_sync #(.WIDTH(4)) gray_crossing (
        .clk  (fb),
        .rst_n(fb_rst_n),
        .d    (ref_gray),
        .q    (gray_sync)
    );

    alsring_sync taken_crossing (
        .clk  (fb),
        .rst_n(fb_rst_n),
        .d    (taken),
        .q    (taken_sync)
    );

    assign moved = gray_sync != gray_last;

    // The quiet count waits for the first change after reset, because the synchroniser comes
    // out of reset holding zeros rather than a sample.
    always_ff @(posedge fb or negedge fb_rst_n) begin
        if (!fb_rst_n) begin
            gray_last <= '0;
            armed     <= 1'b0;
            quiet     <= '0;
            lost_fb   <= 1'b0;
        end else begin
            gray_last <= gray_sync;

            if (moved)
                armed <= 1'b1;

            if (moved || !armed)
                quiet <= '0;
            else if (quiet != QUIET_LIMIT)
                quiet <= quiet + 1'b1;

            if (armed && !moved && quiet == QUIET_LIMIT - 1'b1)
                lost_fb <= 1'b1;
            else if (moved && taken_sync)
                lost_fb <= 1'b0;
        end
    end

    // refclk side
    alsring_sync lost_crossing (
        .clk  (refclk),
        .rst_n(ref_rst_n),
        .d    (lost_fb),
        .q    (lost_ref)
    );

    // The sequencer and the lost bit act on lost_ref at the same edge as taken rises, so the
    // outputs are already held by the refclk side when lost_fb lets go.
    always_ff @(posedge refclk or negedge ref_rst_n) begin
        if (!ref_rst_n)
            taken <= 1'b0;
        else
            taken <= lost_ref;
    end

endmodule
