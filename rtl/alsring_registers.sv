// Register block.
// The block holds five 16-bit registers behind a simple port, written on refclk and read
// combinationally. It applies the pump code from PUMP_TABLE unless overridden, and keeps the
// sticky lost bit. Writes to ctrl that restart the search become one-cycle pulses.
module alsring_registers (
    input  logic        clk,
    input  logic        rst_n,

    input  logic [2:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_write,
    output logic [15:0] reg_rdata,

    input  logic        locked,
    input  logic        lost_set,
    input  logic        lost_fb,
    input  logic        cal_fail,
    input  logic        band_done,
    input  logic        duty_done,
    input  logic        ready,
    input  logic [3:0]  band,
    input  logic [4:0]  duty,

    output logic        enable,
    output logic        restart,
    output logic        n_change,
    output logic [2:0]  nsel,
    output logic        band_override,
    output logic [3:0]  band_code,
    output logic [3:0]  icp,
    output logic        duty_override,
    output logic [4:0]  duty_code
);

    localparam logic [2:0] ADDR_CTRL   = 3'd0;
    localparam logic [2:0] ADDR_BAND   = 3'd1;
    localparam logic [2:0] ADDR_PUMP   = 3'd2;
    localparam logic [2:0] ADDR_DUTY   = 3'd3;
    localparam logic [2:0] ADDR_STATUS = 3'd4;

    localparam logic [2:0] NSEL_MAX = 3'd4;

    // Pump codes for nsel 4 down to 0 (N = 32 down to 16), packed because Icarus takes no
    // parameter arrays.
    localparam logic [19:0] PUMP_TABLE = {4'd14, 4'd13, 4'd13, 4'd13, 4'd12};

    logic       pump_override;
    logic [3:0] pump_code;
    logic       lost;
    logic [2:0] nsel_written;
    logic       ctrl_write;

    assign ctrl_write   = reg_write && reg_addr == ADDR_CTRL;
    assign nsel_written = reg_wdata[4:2] > NSEL_MAX ? NSEL_MAX : reg_wdata[4:2];

    // writes
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable        <= 1'b0;
            restart       <= 1'b0;
            n_change      <= 1'b0;
            nsel          <= '0;
            band_override <= 1'b0;
            band_code     <= '0;
            pump_override <= 1'b0;
            pump_code     <= '0;
            duty_override <= 1'b0;
            duty_code     <= '0;
        end else begin
            restart  <= ctrl_write && reg_wdata[0] && reg_wdata[1];
            n_change <= ctrl_write && reg_wdata[0] && enable && nsel_written != nsel;

            if (reg_write) begin
                case (reg_addr)
                    ADDR_CTRL: begin
                        enable <= reg_wdata[0];
                        nsel   <= nsel_written;
                    end
                    ADDR_BAND: begin
                        band_override <= reg_wdata[0];
                        band_code     <= reg_wdata[4:1];
                    end
                    ADDR_PUMP: begin
                        pump_override <= reg_wdata[0];
                        pump_code     <= reg_wdata[4:1];
                    end
                    ADDR_DUTY: begin
                        duty_override <= reg_wdata[0];
                        duty_code     <= reg_wdata[5:1];
                    end
                    default: ;
                endcase
            end
        end
    end

    // lost, set wins over a clearing write
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            lost <= 1'b0;
        else if (lost_set)
            lost <= 1'b1;
        else if (reg_write && reg_addr == ADDR_STATUS && reg_wdata[1])
            lost <= 1'b0;
    end

    // pump code
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            icp <= PUMP_TABLE[3:0];
        else
            icp <= pump_override ? pump_code : PUMP_TABLE[nsel*4 +: 4];
    end

    // reads, with lost_fb in the lost bit because refclk may be stopped while it is set
    always_comb begin
        case (reg_addr)
            ADDR_CTRL:   reg_rdata = {11'd0, nsel, 1'b0, enable};
            ADDR_BAND:   reg_rdata = {11'd0, band_code, band_override};
            ADDR_PUMP:   reg_rdata = {11'd0, icp, pump_override};
            ADDR_DUTY:   reg_rdata = {10'd0, duty, duty_override};
            ADDR_STATUS: reg_rdata = {1'b0, ready, duty, band, duty_done, band_done, cal_fail,
                                      lost || lost_fb, locked};
            default:     reg_rdata = '0;
        endcase
    end

endmodule
