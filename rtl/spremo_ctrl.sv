// Spremo control logic

module spremo_ctrl (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       mode,
    input  logic       fb_cal,
    input  logic       sclk,
    input  logic       csb,
    input  logic       sdi,
    output logic       sdo,
    output logic       bias_en,
    output logic       ldo_en,
    output logic       vco_en,
    output logic       cp_en,
    output logic       vctrl_hold,
    output logic       mode_even,
    output logic [2:0] band,
    output logic       div_sel_8,
    output logic       icp_even,
    output logic       out_en_a,
    output logic       out_en_b,
    output logic       locked,
    output logic       cal_fail
);

    logic       clk_120;
    logic       rst_120_n;
    logic       fb_rst_n;
    logic       en_sync;
    logic       mode_sync;
    logic       enable_bit;
    logic       mode_select;
    logic       mode_bit;
    logic       auto_recal;
    logic       out_en_a_bit;
    logic       out_en_b_bit;
    logic       recal_request;
    logic       window;
    logic       count_busy;
    logic [9:0] count;
    logic       lock_arm;
    logic       lock_ok;
    logic [9:0] last_count;
    logic       searching;
    logic       lost;

    // Divide the reference by two
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            clk_120 <= 1'b0;
        end else begin
            clk_120 <= !clk_120;
        end
    end

    // Release reset in each domain
    spremo_reset_sync u_reset_120 (
        .clk       (clk_120),
        .rst_n     (rst_n),
        .rst_sync_n(rst_120_n)
    );

    spremo_reset_sync u_reset_fb (
        .clk       (fb_cal),
        .rst_n     (rst_n),
        .rst_sync_n(fb_rst_n)
    );

    // Synchronise the pins
    spremo_sync #(.WIDTH(2)) u_pin_sync (
        .clk  (clk_120),
        .rst_n(rst_120_n),
        .d    ({en, mode}),
        .q    ({en_sync, mode_sync})
    );

    spremo_spi_regs u_regs (
        .clk          (clk_120),
        .rst_n        (rst_120_n),
        .sclk         (sclk),
        .csb          (csb),
        .sdi          (sdi),
        .sdo          (sdo),
        .locked       (locked),
        .cal_fail     (cal_fail),
        .searching    (searching),
        .lost         (lost),
        .band         (band),
        .last_count   (last_count),
        .enable_bit   (enable_bit),
        .mode_select  (mode_select),
        .mode_bit     (mode_bit),
        .auto_recal   (auto_recal),
        .out_en_a_bit (out_en_a_bit),
        .out_en_b_bit (out_en_b_bit),
        .recal_request(recal_request)
    );

    spremo_sequencer u_sequencer (
        .clk          (clk_120),
        .rst_n        (rst_120_n),
        .enable       (en_sync && enable_bit),
        .mode_request (mode_select ? mode_bit : mode_sync),
        .recal_request(recal_request),
        .auto_recal   (auto_recal),
        .lock_ok      (lock_ok),
        .count_busy   (count_busy),
        .count        (count),
        .window       (window),
        .lock_arm     (lock_arm),
        .bias_en      (bias_en),
        .ldo_en       (ldo_en),
        .vco_en       (vco_en),
        .cp_en        (cp_en),
        .vctrl_hold   (vctrl_hold),
        .mode_even    (mode_even),
        .band         (band),
        .last_count   (last_count),
        .locked       (locked),
        .cal_fail     (cal_fail),
        .searching    (searching),
        .lost         (lost)
    );

    spremo_window_counter u_counter (
        .clk     (clk_120),
        .rst_n   (rst_120_n),
        .fb_cal  (fb_cal),
        .fb_rst_n(fb_rst_n),
        .window  (window),
        .busy    (count_busy),
        .count   (count)
    );

    spremo_lock_detect u_lock (
        .clk     (clk_120),
        .rst_n   (rst_120_n),
        .fb_cal  (fb_cal),
        .fb_rst_n(fb_rst_n),
        .arm     (lock_arm),
        .lock_ok (lock_ok)
    );

    // Drive the mode settings and output enables
    assign div_sel_8 = mode_even;
    assign icp_even = mode_even;

    always_ff @(posedge clk_120 or negedge rst_120_n) begin
        if (!rst_120_n) begin
            out_en_a <= 1'b0;
            out_en_b <= 1'b0;
        end else begin
            out_en_a <= out_en_a_bit && vco_en;
            out_en_b <= out_en_b_bit && vco_en;
        end
    end

endmodule
