// Start-up sequencer and band search

module spremo_sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       mode_request,
    input  logic       recal_request,
    input  logic       auto_recal,
    input  logic       lock_ok,
    input  logic       count_busy,
    input  logic [9:0] count,
    output logic       window,
    output logic       lock_arm,
    output logic       bias_en,
    output logic       ldo_en,
    output logic       vco_en,
    output logic       cp_en,
    output logic       vctrl_hold,
    output logic       mode_even,
    output logic [2:0] band,
    output logic [9:0] last_count,
    output logic       locked,
    output logic       cal_fail,
    output logic       searching,
    output logic       lost
);

    localparam logic [8:0] LDO_START = 9'd120;
    localparam logic [8:0] VCO_START = 9'd420;
    localparam logic [8:0] PUMP_START = 9'd480;
    localparam logic [8:0] RESTART_CYCLES = 9'd60;
    localparam logic [8:0] SETTLE_CYCLES = 9'd30;
    localparam logic [8:0] WINDOW_CYCLES = 9'd240;
    localparam logic [8:0] DRAIN_LIMIT = 9'd32;
    localparam logic [9:0] TARGET = 10'd240;
    localparam logic [2:0] FIRST_BAND = 3'd4;

    typedef enum logic [3:0] {
        OFF,
        POWER,
        RESTART,
        SETTLE,
        MEASURE,
        DRAIN,
        TRACK,
        LOST,
        FAIL
    } state_t;

    state_t     state;
    logic [8:0] timer;
    logic [1:0] window_index;
    logic [2:0] bit_mask;
    logic [2:0] trial_band;
    logic [9:0] trial_count;
    logic       busy_seen;

    logic       drained;
    logic [9:0] result;
    logic       keep;
    logic [2:0] decided;
    logic [2:0] partner;
    logic [9:0] trial_miss;
    logic [9:0] partner_miss;
    logic [9:0] chosen_miss;
    logic [9:0] spread;
    logic       take_partner;
    logic [2:0] chosen_band;
    logic       miss_too_large;
    logic       restart_now;

    function automatic logic [9:0] distance(input logic [9:0] a, input logic [9:0] b);
        return (a > b) ? a - b : b - a;
    endfunction

    // Decide on the window just counted
    // A window that fb_cal never acknowledged reads as zero, so a dead oscillator
    // drives the search to the lowest codes and then to cal_fail.
    always_comb begin
        drained = busy_seen && !count_busy;
        result = drained ? count : 10'd0;
        keep = result > TARGET;
        decided = keep ? band : (band & ~bit_mask);
        if (!keep) begin
            partner = decided;
        end else if (band == 3'd7) begin
            partner = 3'd6;
        end else begin
            partner = band + 3'd1;
        end
        trial_miss = distance(trial_count, TARGET);
        partner_miss = distance(result, TARGET);
        take_partner = partner_miss < trial_miss;
        chosen_miss = take_partner ? partner_miss : trial_miss;
        spread = distance(trial_count, result);

        // Allow one count of quantisation in each of the two windows. Otherwise two neighbouring codes that
        // read a count apart on one side of the target fail mid-bank, where the window still holds it.
        chosen_band = take_partner ? band : trial_band;
        miss_too_large = {chosen_miss, 1'b0} > {1'b0, spread} + 11'd2;
    end

    // Restart on a mode change, a request or a loss of lock
    always_comb begin
        restart_now = 1'b0;
        case (state)
            POWER: restart_now = (timer == PUMP_START) && (mode_request != mode_even);
            SETTLE, MEASURE, DRAIN, LOST, FAIL: restart_now = recal_request || (mode_request != mode_even);
            TRACK: restart_now = recal_request || (mode_request != mode_even) || (locked && !lock_ok && auto_recal);
            default: restart_now = 1'b0;
        endcase
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= OFF;
            timer <= '0;
            window_index <= '0;
            bit_mask <= 3'b100;
            trial_band <= '0;
            trial_count <= '0;
            busy_seen <= 1'b0;
            window <= 1'b0;
            lock_arm <= 1'b0;
            bias_en <= 1'b0;
            ldo_en <= 1'b0;
            vco_en <= 1'b0;
            cp_en <= 1'b0;
            vctrl_hold <= 1'b0;
            mode_even <= 1'b0;
            band <= FIRST_BAND;
            last_count <= '0;
            locked <= 1'b0;
            cal_fail <= 1'b0;
            searching <= 1'b0;
            lost <= 1'b0;

        // Shut down together when disabled
        end else if (!enable) begin
            state <= OFF;
            timer <= '0;
            window <= 1'b0;
            lock_arm <= 1'b0;
            bias_en <= 1'b0;
            ldo_en <= 1'b0;
            vco_en <= 1'b0;
            cp_en <= 1'b0;
            vctrl_hold <= 1'b0;
            mode_even <= mode_request;
            band <= FIRST_BAND;
            locked <= 1'b0;
            cal_fail <= 1'b0;
            searching <= 1'b0;
            lost <= 1'b0;

        // Hold vctrl and wait for the oscillator before a new search
        end else if (restart_now) begin
            state <= RESTART;
            timer <= 9'd1;
            window <= 1'b0;
            lock_arm <= 1'b0;
            cp_en <= 1'b1;
            vctrl_hold <= 1'b1;
            mode_even <= mode_request;
            locked <= 1'b0;
            cal_fail <= 1'b0;
            searching <= 1'b1;
            lost <= 1'b0;

        end else begin
            timer <= timer + 9'd1;
            case (state)
                // Raise vctrl_hold with bias_en, so that the loop filter and the oscillator's
                // bias filters have charged by the first count window.
                OFF: begin
                    state <= POWER;
                    timer <= 9'd1;
                    bias_en <= 1'b1;
                    vctrl_hold <= 1'b1;
                    mode_even <= mode_request;
                end

                // Step through power-up
                POWER: begin
                    if (timer < VCO_START) begin
                        mode_even <= mode_request;
                    end
                    if (timer == LDO_START) begin
                        ldo_en <= 1'b1;
                    end
                    if (timer == VCO_START) begin
                        vco_en <= 1'b1;
                    end
                    if (timer == PUMP_START) begin
                        cp_en <= 1'b1;
                        searching <= 1'b1;
                        state <= SETTLE;
                        timer <= 9'd1;
                        band <= FIRST_BAND;
                        bit_mask <= 3'b100;
                        window_index <= '0;
                    end
                end

                RESTART: begin
                    if (mode_request != mode_even) begin
                        mode_even <= mode_request;
                        timer <= 9'd1;
                    end else if (timer == RESTART_CYCLES) begin
                        state <= SETTLE;
                        timer <= 9'd1;
                        band <= FIRST_BAND;
                        bit_mask <= 3'b100;
                        window_index <= '0;
                    end
                end

                // Settle on the trial code, then open the window
                SETTLE: begin
                    if (timer == SETTLE_CYCLES) begin
                        state <= MEASURE;
                        timer <= 9'd1;
                        window <= 1'b1;
                        busy_seen <= 1'b0;
                    end
                end

                MEASURE: begin
                    if (count_busy) begin
                        busy_seen <= 1'b1;
                    end
                    if (timer == WINDOW_CYCLES) begin
                        state <= DRAIN;
                        timer <= 9'd1;
                        window <= 1'b0;
                    end
                end

                // Wait for the count to come to rest, then step the search
                DRAIN: begin
                    if (count_busy) begin
                        busy_seen <= 1'b1;
                    end
                    if (drained || timer == DRAIN_LIMIT) begin
                        last_count <= result;
                        timer <= 9'd1;
                        if (window_index != 2'd3) begin
                            state <= SETTLE;
                            trial_band <= band;
                            trial_count <= result;
                            window_index <= window_index + 2'd1;
                            bit_mask <= bit_mask >> 1;
                            band <= (window_index == 2'd2) ? partner : (decided | (bit_mask >> 1));
                        end else begin
                            band <= chosen_band;
                            searching <= 1'b0;
                            if (miss_too_large) begin
                                state <= FAIL;
                                cal_fail <= 1'b1;
                            end else begin
                                state <= TRACK;
                                vctrl_hold <= 1'b0;
                                lock_arm <= 1'b1;
                            end
                        end
                    end
                end

                // Report lock until it is lost
                TRACK: begin
                    locked <= lock_ok;
                    if (locked && !lock_ok) begin
                        state <= LOST;
                        lock_arm <= 1'b0;
                        lost <= 1'b1;
                    end
                end

                default: begin
                end
            endcase
        end
    end

endmodule
