// Start-up sequencer with the band search.
// After the bias wait and each preset step, the sequencer searches the four band bits one at a
// time on 32-cycle fb counts, then counts the result and both its neighbours over 64 cycles and
// keeps the one nearest 64. It then releases the preset and enables the pump until the lock
// detector declares lock. A search not locked 875 cycles after its preset step began is retried
// once, and the second timeout stops it with cal_fail set and the preset applied.
module alsring_sequencer (
    input  logic       clk,
    input  logic       rst_n,

    input  logic       enable,
    input  logic       restart,
    input  logic       n_change,
    input  logic       band_override,
    input  logic [3:0] band_code,
    input  logic       lost_ref,
    input  logic [7:0] edges,
    input  logic       lock_found,
    input  logic       lock_lost,

    output logic       resetb,
    output logic       preset,
    output logic       pump_en,
    output logic       locked,
    output logic [3:0] band,
    output logic       band_done,
    output logic       cal_fail,
    output logic       tracking,
    output logic       lost_set
);

    localparam logic [6:0] BIAS_CYCLES    = 7'd50;
    localparam logic [6:0] PRESET_CYCLES  = 7'd25;
    localparam logic [6:0] SETTLE_CYCLES  = 7'd4;
    localparam logic [7:0] SEARCH_COUNT   = 8'd32;
    localparam logic [7:0] CHECK_COUNT    = 8'd64;
    localparam logic [9:0] TIMEOUT_CYCLES = 10'd875;

    typedef enum logic [3:0] {
        OFF,
        BIAS,
        PRESET,
        SETTLE,
        COUNT,
        PULLIN,
        LOCKED,
        FAIL,
        HOLD
    } state_t;

    state_t     state;
    state_t     state_next;
    logic [6:0] timer;
    logic [6:0] timer_next;
    logic [9:0] elapsed;
    logic [9:0] elapsed_next;
    logic       retried;
    logic       retried_next;
    logic       checking;
    logic       checking_next;
    logic [1:0] bit_index;
    logic [1:0] bit_index_next;
    logic [1:0] slot;
    logic [1:0] slot_next;
    logic [3:0] result;
    logic [3:0] result_next;
    logic [3:0] trial;
    logic [3:0] trial_next;
    logic [3:0] best;
    logic [3:0] best_next;
    logic [7:0] best_miss;
    logic [7:0] best_miss_next;
    logic [7:0] base;
    logic [7:0] base_next;
    logic       band_done_next;
    logic       cal_fail_next;

    logic [7:0] count;
    logic [7:0] miss;
    logic [3:0] kept;
    logic       step_end;
    logic       searching;

    // counts of the current step
    assign count     = edges - base;
    assign miss      = count > CHECK_COUNT ? count - CHECK_COUNT : CHECK_COUNT - count;
    assign kept      = count > SEARCH_COUNT ? trial : trial & ~(4'b0001 << bit_index);

    assign step_end  = {1'b0, timer} == (checking ? CHECK_COUNT : SEARCH_COUNT) - 1'b1;
    assign searching = state == PRESET || state == SETTLE || state == COUNT || state == PULLIN;
    assign tracking  = state == PULLIN || state == LOCKED;

    always_comb begin
        state_next     = state;
        timer_next     = timer + 1'b1;
        elapsed_next   = searching ? elapsed + 1'b1 : elapsed;
        retried_next   = retried;
        checking_next  = checking;
        bit_index_next = bit_index;
        slot_next      = slot;
        result_next    = result;
        trial_next     = trial;
        best_next      = best;
        best_miss_next = best_miss;
        base_next      = base;
        band_done_next = band_done;
        cal_fail_next  = cal_fail;
        lost_set       = lost_ref;

        case (state)
            OFF: begin
                state_next = BIAS;
                timer_next = '0;
            end

            BIAS: begin
                if (timer == BIAS_CYCLES - 1'b1) begin
                    state_next   = PRESET;
                    timer_next   = '0;
                    elapsed_next = '0;
                    retried_next = 1'b0;
                end
            end

            PRESET: begin
                if (timer == PRESET_CYCLES - 1'b1) begin
                    timer_next = '0;
                    if (band_override) begin
                        state_next     = PULLIN;
                        band_done_next = 1'b1;
                    end else begin
                        state_next     = SETTLE;
                        checking_next  = 1'b0;
                        bit_index_next = 2'd3;
                        result_next    = '0;
                        trial_next     = 4'b1000;
                    end
                end
            end

            SETTLE: begin
                if (timer == SETTLE_CYCLES - 1'b1) begin
                    state_next = COUNT;
                    timer_next = '0;
                    base_next  = edges;
                end
            end

            COUNT: begin
                if (step_end) begin
                    state_next = SETTLE;
                    timer_next = '0;

                    // binary step
                    if (!checking) begin
                        result_next = kept;
                        if (bit_index == 2'd0) begin
                            checking_next = 1'b1;
                            slot_next     = 2'd0;
                            trial_next    = kept;
                        end else begin
                            bit_index_next = bit_index - 1'b1;
                            trial_next     = kept | (4'b0001 << (bit_index - 1'b1));
                        end

                    // neighbour check, result then result - 1 then result + 1
                    end else begin
                        if (slot == 2'd0 || miss < best_miss) begin
                            best_next      = trial;
                            best_miss_next = miss;
                        end
                        if (slot == 2'd0 && result != 4'd0) begin
                            slot_next  = 2'd1;
                            trial_next = result - 1'b1;
                        end else if (slot != 2'd2 && result != 4'd15) begin
                            slot_next  = 2'd2;
                            trial_next = result + 1'b1;
                        end else begin
                            state_next     = PULLIN;
                            trial_next     = best_next;
                            band_done_next = 1'b1;
                        end
                    end
                end
            end

            PULLIN: begin
                if (lock_found)
                    state_next = LOCKED;
            end

            LOCKED: begin
                if (lock_lost) begin
                    state_next     = PRESET;
                    timer_next     = '0;
                    elapsed_next   = '0;
                    retried_next   = 1'b0;
                    band_done_next = 1'b0;
                    lost_set       = 1'b1;
                end
            end

            HOLD: begin
                if (!lost_ref) begin
                    state_next     = PRESET;
                    timer_next     = '0;
                    elapsed_next   = '0;
                    retried_next   = 1'b0;
                    band_done_next = 1'b0;
                end
            end

            default: ;
        endcase

        // timeout, counted from the preset step
        if (searching && elapsed == TIMEOUT_CYCLES - 1 && state_next != LOCKED) begin
            band_done_next = 1'b0;
            if (retried) begin
                state_next    = FAIL;
                cal_fail_next = 1'b1;
            end else begin
                state_next   = PRESET;
                timer_next   = '0;
                elapsed_next = '0;
                retried_next = 1'b1;
            end
        end

        // restart or N change, ignored until the bias wait is over
        if ((restart || n_change) && state != OFF && state != BIAS && state != HOLD) begin
            state_next     = PRESET;
            timer_next     = '0;
            elapsed_next   = '0;
            retried_next   = 1'b0;
            band_done_next = 1'b0;
            cal_fail_next  = 1'b0;
        end

        // reference lost, a stopped search stays stopped
        if (lost_ref && state != OFF && state != FAIL) begin
            state_next     = HOLD;
            band_done_next = 1'b0;
        end

        if (!enable) begin
            state_next     = OFF;
            band_done_next = 1'b0;
            cal_fail_next  = 1'b0;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= OFF;
            timer     <= '0;
            elapsed   <= '0;
            retried   <= 1'b0;
            checking  <= 1'b0;
            bit_index <= '0;
            slot      <= '0;
            result    <= '0;
            trial     <= '0;
            best      <= '0;
            best_miss <= '0;
            base      <= '0;
            band_done <= 1'b0;
            cal_fail  <= 1'b0;
            resetb    <= 1'b0;
            preset    <= 1'b1;
            pump_en   <= 1'b0;
            locked    <= 1'b0;
            band      <= '0;
        end else begin
            state     <= state_next;
            timer     <= timer_next;
            elapsed   <= elapsed_next;
            retried   <= retried_next;
            checking  <= checking_next;
            bit_index <= bit_index_next;
            slot      <= slot_next;
            result    <= result_next;
            trial     <= trial_next;
            best      <= best_next;
            best_miss <= best_miss_next;
            base      <= base_next;
            band_done <= band_done_next;
            cal_fail  <= cal_fail_next;

            // outputs from the next state, so they leave flops without decode glitches
            resetb  <= state_next != OFF;
            preset  <= state_next != PULLIN && state_next != LOCKED;
            pump_en <= state_next == PULLIN || state_next == LOCKED;
            locked  <= state_next == LOCKED;
            band    <= band_override ? band_code : trial_next;
        end
    end

endmodule
