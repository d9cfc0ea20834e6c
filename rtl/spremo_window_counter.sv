// Feedback window counter

module spremo_window_counter #(
    parameter int WIDTH = 10
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             fb_cal,
    input  logic             fb_rst_n,
    input  logic             window,
    output logic             busy,
    output logic [WIDTH-1:0] count
);

    logic window_fb;
    logic window_seen;

    // Bring the window into the fb_cal domain
    spremo_sync u_window_sync (
        .clk  (fb_cal),
        .rst_n(fb_rst_n),
        .d    (window),
        .q    (window_fb)
    );

    // Count fb_cal edges inside the window
    // The count saturates so that a runaway oscillator reads high, never low.
    always_ff @(posedge fb_cal or negedge fb_rst_n) begin
        if (!fb_rst_n) begin
            window_seen <= 1'b0;
            count <= '0;
        end else begin
            window_seen <= window_fb;
            if (window_fb && !window_seen) begin
                count <= {{(WIDTH-1){1'b0}}, 1'b1};
            end else if (window_fb && count != '1) begin
                count <= count + 1'b1;
            end
        end
    end

    // Return the window state to clk_120
    // count stops one fb_cal edge before window_seen falls, so once busy is seen low
    // after a window every bit of count is stable and can be sampled in clk_120.
    spremo_sync u_busy_sync (
        .clk  (clk),
        .rst_n(rst_n),
        .d    (window_seen),
        .q    (busy)
    );

endmodule
