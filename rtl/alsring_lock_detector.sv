// Lock detector.
// While the loop pulls in, lock_found rises after 128 cycles in a row with inphase high whose
// four 32-cycle fb counts are all within 32 +- 1. Any low inphase sample restarts the run and
// its count windows. Once locked, the windows run on, and lock_lost rises on two low inphase
// samples within 16 cycles or on a 32-cycle count off by 2 or more.
module alsring_lock_detector (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       tracking,
    input  logic       locked,
    input  logic       inphase,
    input  logic [7:0] edges,
    output logic       lock_found,
    output logic       lock_lost
);

    localparam logic [7:0] WINDOW_COUNT = 8'd32;
    localparam logic [2:0] LAST_WINDOW  = 3'd3;
    localparam logic [4:0] LOW_SPAN     = 5'd16;

    logic [4:0] timer;
    logic [7:0] base;
    logic [2:0] good;
    logic [4:0] since_low;
    logic [7:0] count;
    logic       window_end;
    logic       near;

    assign count      = edges - base;
    assign window_end = timer == 5'd31;
    assign near       = count >= WINDOW_COUNT - 1'b1 && count <= WINDOW_COUNT + 1'b1;

    assign lock_found = tracking && !locked && inphase && window_end && near
                        && good == LAST_WINDOW;
    assign lock_lost  = tracking && locked
                        && ((window_end && !near) || (!inphase && since_low < LOW_SPAN));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            timer     <= '0;
            base      <= '0;
            good      <= '0;
            since_low <= LOW_SPAN;
        end else if (!tracking) begin
            timer     <= '0;
            base      <= edges;
            good      <= '0;
            since_low <= LOW_SPAN;
        end else begin
            // samples since the last low one
            if (!inphase)
                since_low <= 5'd1;
            else if (since_low != LOW_SPAN)
                since_low <= since_low + 1'b1;

            // count windows
            if (!locked && !inphase) begin
                timer <= '0;
                base  <= edges;
                good  <= '0;
            end else if (window_end) begin
                timer <= '0;
                base  <= edges;
                if (!near)
                    good <= '0;
                else if (good != LAST_WINDOW)
                    good <= good + 1'b1;
            end else begin
                timer <= timer + 1'b1;
            end
        end
    end

endmodule
