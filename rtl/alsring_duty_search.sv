// Duty trim search.
// Each time lock is declared, the search finds the 5-bit trim code by successive approximation
// from code 16, bit 4 first, and holds each trial for its own window of reference cycles. At the
// window's end the synchronised comparator clears the bit when clk_out is above 50% or keeps it
// otherwise. The code returns to 16 whenever locked is low, so the first trial finds the
// comparator's averagers already settled. With the override set, the register's code is applied
// and the search does not run.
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
    logic [4:0] timer;
    logic [4:0] timer_next;
    logic [4:0] window;

    // Bit 4 needs only the comparator's latency, because code 16 is already settled. The
    // later windows cover the averagers' settling after a step of 8, 4, 2 and 1 codes.
    always_comb begin
        case (step)
            5'b10000: window = 5'd6;
            5'b01000: window = 5'd17;
            5'b00100: window = 5'd15;
            5'b00010: window = 5'd12;
            default:  window = 5'd10;
        endcase
    end

    always_comb begin
        busy_next  = busy;
        done_next  = done;
        code_next  = code;
        step_next  = step;
        timer_next = timer + 1'b1;

        // back to the middle code whenever lock is low
        if (!locked) begin
            busy_next = 1'b0;
            done_next = 1'b0;
            code_next = MIDDLE;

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

        // decision at the end of the trial's window
        end else if (busy && timer == window - 1'b1) begin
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
