// Calibration logic of alsring.
// Everything runs on refclk except the fb edge counter and the reference watchdog, which run on
// fb. The watchdog's flag forces the preset, the pump enable, locked and ready combinationally,
// because it must act while refclk is stopped and every refclk flop is frozen.
module alsring_logic (
    input  logic        refclk,
    input  logic        fb,
    input  logic        rst_n,
    input  logic        inphase,
    input  logic        cmp,

    input  logic [2:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_write,
    output logic [15:0] reg_rdata,

    output logic [3:0]  band,
    output logic [2:0]  nsel,
    output logic [3:0]  icp,
    output logic [4:0]  duty,
    output logic        preset,
    output logic        pump_en,
    output logic        resetb,
    output logic        locked,
    output logic        cal_fail,
    output logic        ready
);

    logic       ref_rst_n;
    logic       fb_rst_n;
    logic       inphase_sync;
    logic       cmp_sync;
    logic [7:0] edges;

    logic       lost_fb;
    logic       lost_ref;

    logic       enable;
    logic       restart;
    logic       n_change;
    logic       band_override;
    logic [3:0] band_code;
    logic       duty_override;
    logic [4:0] duty_code;

    logic       preset_held;
    logic       pump_on;
    logic       lock_held;
    logic       band_done;
    logic       duty_done;
    logic       tracking;
    logic       lost_set;
    logic       lock_found;
    logic       lock_lost;

    // resets
    alsring_reset_sync ref_reset (
        .clk       (refclk),
        .rst_n     (rst_n),
        .sync_rst_n(ref_rst_n)
    );

    // The fb side is held in reset with the dividers, so it restarts clean whenever fb does.
    alsring_reset_sync fb_reset (
        .clk       (fb),
        .rst_n     (rst_n && resetb),
        .sync_rst_n(fb_rst_n)
    );

    // input synchronisers
    alsring_sync inphase_crossing (
        .clk  (refclk),
        .rst_n(ref_rst_n),
        .d    (inphase),
        .q    (inphase_sync)
    );

    alsring_sync cmp_crossing (
        .clk  (refclk),
        .rst_n(ref_rst_n),
        .d    (cmp),
        .q    (cmp_sync)
    );

    // fb domain
    alsring_edge_counter edge_counter (
        .fb       (fb),
        .fb_rst_n (fb_rst_n),
        .refclk   (refclk),
        .ref_rst_n(ref_rst_n),
        .edges    (edges)
    );

    alsring_watchdog watchdog (
        .refclk   (refclk),
        .ref_rst_n(ref_rst_n),
        .fb       (fb),
        .fb_rst_n (fb_rst_n),
        .lost_fb  (lost_fb),
        .lost_ref (lost_ref)
    );

    // refclk domain
    alsring_registers registers (
        .clk          (refclk),
        .rst_n        (ref_rst_n),
        .reg_addr     (reg_addr),
        .reg_wdata    (reg_wdata),
        .reg_write    (reg_write),
        .reg_rdata    (reg_rdata),
        .locked       (locked),
        .lost_set     (lost_set),
        .lost_fb      (lost_fb),
        .cal_fail     (cal_fail),
        .band_done    (band_done),
        .duty_done    (duty_done),
        .ready        (ready),
        .band         (band),
        .duty         (duty),
        .enable       (enable),
        .restart      (restart),
        .n_change     (n_change),
        .nsel         (nsel),
        .band_override(band_override),
        .band_code    (band_code),
        .icp          (icp),
        .duty_override(duty_override),
        .duty_code    (duty_code)
    );

    alsring_sequencer sequencer (
        .clk          (refclk),
        .rst_n        (ref_rst_n),
        .enable       (enable),
        .restart      (restart),
        .n_change     (n_change),
        .band_override(band_override),
        .band_code    (band_code),
        .lost_ref     (lost_ref),
        .edges        (edges),
        .lock_found   (lock_found),
        .lock_lost    (lock_lost),
        .resetb       (resetb),
        .preset       (preset_held),
        .pump_en      (pump_on),
        .locked       (lock_held),
        .band         (band),
        .band_done    (band_done),
        .cal_fail     (cal_fail),
        .tracking     (tracking),
        .lost_set     (lost_set)
    );

    alsring_lock_detector lock_detector (
        .clk       (refclk),
        .rst_n     (ref_rst_n),
        .tracking  (tracking),
        .locked    (lock_held),
        .inphase   (inphase_sync),
        .edges     (edges),
        .lock_found(lock_found),
        .lock_lost (lock_lost)
    );

    alsring_duty_search duty_search (
        .clk          (refclk),
        .rst_n        (ref_rst_n),
        .locked       (lock_held),
        .cmp          (cmp_sync),
        .override     (duty_override),
        .override_code(duty_code),
        .duty         (duty),
        .done         (duty_done)
    );

    // watchdog overrides
    assign preset  = preset_held || lost_fb;
    assign pump_en = pump_on && !lost_fb;
    assign locked  = lock_held && !lost_fb;

    // Ready is not registered, so that it falls with locked, also when the watchdog clears
    // locked while refclk is stopped. Both flops change on refclk but never at the same edge
    // in opposite directions, because duty_done clears a cycle after lock_held falls.
    assign ready = locked && duty_done;

endmodule
