// Lock detector

module spremo_lock_detect #(
    parameter int WIDTH = 8,
    parameter int HOLD_CYCLES = 240
) (
    input  logic clk,
    input  logic rst_n,
    input  logic fb_cal,
    input  logic fb_rst_n,
    input  logic arm,
    output logic lock_ok
);

    localparam int HOLD_WIDTH = $clog2(HOLD_CYCLES);
    localparam logic [HOLD_WIDTH-1:0] HOLD_LAST = HOLD_WIDTH'(HOLD_CYCLES - 1);

    logic [WIDTH-1:0] fb_binary;
    logic [WIDTH-1:0] fb_next;
    logic [WIDTH-1:0] fb_gray;
    logic [WIDTH-1:0] gray_sync;
    logic [WIDTH-1:0] fb_seen;
    logic [WIDTH-1:0] ref_count;
    logic [WIDTH-1:0] difference;
    logic [WIDTH-1:0] baseline;
    logic [WIDTH-1:0] deviation;
    logic [HOLD_WIDTH-1:0] hold;
    logic near;

    // Count fb_cal in Gray code for the crossing
    assign fb_next = fb_binary + 1'b1;

    always_ff @(posedge fb_cal or negedge fb_rst_n) begin
        if (!fb_rst_n) begin
            fb_binary <= '0;
            fb_gray <= '0;
        end else begin
            fb_binary <= fb_next;
            fb_gray <= fb_next ^ (fb_next >> 1);
        end
    end

    spremo_sync #(.WIDTH(WIDTH)) u_gray_sync (
        .clk  (clk),
        .rst_n(rst_n),
        .d    (fb_gray),
        .q    (gray_sync)
    );

    // Convert back to binary
    function automatic logic [WIDTH-1:0] gray_to_binary(input logic [WIDTH-1:0] gray);
        logic [WIDTH-1:0] binary;
        binary[WIDTH-1] = gray[WIDTH-1];
        for (int i = WIDTH - 2; i >= 0; i--) begin
            binary[i] = binary[i+1] ^ gray[i];
        end
        return binary;
    endfunction

    assign fb_seen = gray_to_binary(gray_sync);

    // Compare with the clk_120 counter
    assign difference = fb_seen - ref_count;
    assign deviation = difference - baseline;
    assign near = (deviation == '0) || (deviation == {{(WIDTH-1){1'b0}}, 1'b1}) || (deviation == '1);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ref_count <= '0;
        end else begin
            ref_count <= ref_count + 1'b1;
        end
    end

    // Hold within one count, drop on a move of two
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            baseline <= '0;
            hold <= '0;
            lock_ok <= 1'b0;
        end else if (!arm || !near) begin
            baseline <= difference;
            hold <= '0;
            lock_ok <= 1'b0;
        end else if (!lock_ok) begin
            if (hold == HOLD_LAST) begin
                lock_ok <= 1'b1;
            end else begin
                hold <= hold + 1'b1;
            end
        end
    end

endmodule
