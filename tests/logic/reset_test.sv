// Reset test of the control logic

`timescale 1ps / 1fs

module reset_test;

    logic       ref_clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       en = 1'b0;
    logic       mode = 1'b0;
    logic       fb_cal = 1'b0;
    logic       sclk = 1'b0;
    logic       csb = 1'b1;
    logic       sdi = 1'b0;
    logic       sdo;
    logic       bias_en;
    logic       ldo_en;
    logic       vco_en;
    logic       cp_en;
    logic       vctrl_hold;
    logic       mode_even;
    logic [2:0] band;
    logic       div_sel_8;
    logic       icp_even;
    logic       out_en_a;
    logic       out_en_b;
    logic       locked;
    logic       cal_fail;
    logic       fb_running = 1'b0;
    logic [15:0] unknown_seen = '0;
    int         samples = 0;

    spremo_ctrl dut (
        .ref_clk   (ref_clk),
        .rst_n     (rst_n),
        .en        (en),
        .mode      (mode),
        .fb_cal    (fb_cal),
        .sclk      (sclk),
        .csb       (csb),
        .sdi       (sdi),
        .sdo       (sdo),
        .bias_en   (bias_en),
        .ldo_en    (ldo_en),
        .vco_en    (vco_en),
        .cp_en     (cp_en),
        .vctrl_hold(vctrl_hold),
        .mode_even (mode_even),
        .band      (band),
        .div_sel_8 (div_sel_8),
        .icp_even  (icp_even),
        .out_en_a  (out_en_a),
        .out_en_b  (out_en_b),
        .locked    (locked),
        .cal_fail  (cal_fail)
    );

    // 240 MHz reference and a free-running 120 MHz feedback
    always #2083 ref_clk = !ref_clk;
    always #4167 if (fb_running) fb_cal = !fb_cal;

    // Note every output bit that is x or z
    task automatic sample(input string label);
        logic [15:0] outputs;
        logic [15:0] unknown;
        outputs = {sdo, bias_en, ldo_en, vco_en, cp_en, vctrl_hold, mode_even, band,
                   div_sel_8, icp_even, out_en_a, out_en_b, locked, cal_fail};
        for (int i = 0; i < 16; i++) begin
            unknown[i] = (outputs[i] !== 1'b0) && (outputs[i] !== 1'b1);
        end
        unknown_seen = unknown_seen | unknown;
        samples++;
        $display("reset test: %s, outputs %b, %0d unknown", label, outputs, $countones(unknown));
    endtask

    initial begin
        // Assert reset from power-up with every clock stopped
        #10 rst_n = 1'b0;
        #1000 sample("reset asserted, clocks stopped");

        // Run the reference, then the feedback, inside reset
        #50000 sample("reset asserted, reference running");
        fb_running = 1'b1;
        #50000 sample("reset asserted, both clocks running");

        // Release with en low, then enable
        rst_n = 1'b1;
        #100000 sample("reset released, en low");
        en = 1'b1;
        #3000000 sample("enabled for 3 us");

        // Reset again in the middle of operation
        #1234 rst_n = 1'b0;
        #1 sample("reset asserted while running, 1 ps later");
        #20000 sample("reset asserted while running, 20 ns later");
        rst_n = 1'b1;
        fb_running = 1'b0;
        #100000 sample("reset released, oscillator stopped");

        $display("reset test: %0d samples, %0d unknown outputs", samples, $countones(unknown_seen));
        $finish;
    end

endmodule
