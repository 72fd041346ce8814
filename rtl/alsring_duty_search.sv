// Duty trim search.
// Each time lock is declared, the search finds the 5-bit trim code by successive approximation
// from code 0, bit 4 first. Each trial code is held for 16 cycles, and then the synchronised
// comparator clears the bit when clk_out is above 50% or keeps it otherwise. With the override
// set, the register's code is applied and the search does not run.
module alsring_duty_search (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       locked,
    input  logic       cmp,
    input  logic       override,
    input  logic [4:0] override_code,
    output logic [4:0] duty,
    output logic       done
);

    localparam logic [4:0] MIDDLE = 5'd16;

    logic       locked_last;
    logic       busy;
    logic       busy_next;
    logic       done_next;
    logic [4:0] code;
    logic [4:0] code_next;
    logic [4:0] step;
    logic [4:0] step_next;
    logic [3:0] timer;
    logic [3:0] timer_next;

    always_comb begin
        busy_next  = busy;
        done_next  = done;
        code_next  = code;
        step_next  = step;
        timer_next = timer + 1'b1;

        // The trial code stays applied when lock is lost mid-search.
        if (!locked) begin
            busy_next = 1'b0;
            done_next = 1'b0;
            if (busy)
                code_next = code | step;

        // lock just declared
        end else if (!locked_last) begin
            if (override) begin
                done_next = 1'b1;
            end else begin
                busy_next  = 1'b1;
                code_next  = '0;
                step_next  = 5'b10000;
                timer_next = '0;
            end

        // decision at the end of the 16-cycle hold
        end else if (busy && timer == 4'd15) begin
            timer_next = '0;
            if (!cmp)
                code_next = code | step;
            step_next = step >> 1;
            if (step == 5'b00001) begin
                busy_next = 1'b0;
                done_next = 1'b1;
            end
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            locked_last <= 1'b0;
            busy        <= 1'b0;
            done        <= 1'b0;
            code        <= MIDDLE;
            step        <= '0;
            timer       <= '0;
            duty        <= MIDDLE;
        end else begin
            locked_last <= locked;
            busy        <= busy_next;
            done        <= done_next;
            code        <= code_next;
            step        <= step_next;
            timer       <= timer_next;
            duty        <= override ? override_code : busy_next ? code_next | step_next : code_next;
        end
    end

endmodule
