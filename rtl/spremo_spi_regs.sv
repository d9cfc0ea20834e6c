// SPI register block

module spremo_spi_regs (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       sclk,
    input  logic       csb,
    input  logic       sdi,
    output logic       sdo,
    input  logic       locked,
    input  logic       cal_fail,
    input  logic       searching,
    input  logic       lost,
    input  logic [2:0] band,
    input  logic [9:0] last_count,
    output logic       enable_bit,
    output logic       mode_select,
    output logic       mode_bit,
    output logic       auto_recal,
    output logic       out_en_a_bit,
    output logic       out_en_b_bit,
    output logic       recal_request
);

    localparam logic [6:0] ADDR_CTRL = 7'h00;
    localparam logic [6:0] ADDR_COMMAND = 7'h01;
    localparam logic [6:0] ADDR_STATUS = 7'h02;
    localparam logic [6:0] ADDR_COUNT_LOW = 7'h03;
    localparam logic [6:0] ADDR_COUNT_HIGH = 7'h04;
    localparam logic [6:0] ADDR_SCRATCH = 7'h05;
    localparam logic [7:0] CTRL_RESET = 8'h39;
    localparam logic [7:0] CTRL_MASK = 8'h3f;

    logic       sclk_sync;
    logic       csb_sync;
    logic       sdi_sync;
    logic       sclk_last;
    logic       sclk_rise;
    logic [4:0] bit_count;
    logic [6:0] shift;
    logic [6:0] address;
    logic       reading;
    logic [7:0] transmit;
    logic [7:0] ctrl;
    logic [7:0] scratch;
    logic [6:0] header_address;
    logic       header_read;
    logic [7:0] data_in;
    logic [7:0] read_data;
    logic [7:0] status;
    logic [7:0] count_low;
    logic [7:0] count_high;

    // Sample the port in clk_120
    spremo_sync #(.WIDTH(3), .RESET_VALUE(3'b010)) u_port_sync (
        .clk  (clk),
        .rst_n(rst_n),
        .d    ({sclk, csb, sdi}),
        .q    ({sclk_sync, csb_sync, sdi_sync})
    );

    assign sclk_rise = sclk_sync && !sclk_last;
    assign header_read = shift[6];
    assign header_address = {shift[5:0], sdi_sync};
    assign data_in = {shift, sdi_sync};

    assign enable_bit = ctrl[0];
    assign mode_select = ctrl[1];
    assign mode_bit = ctrl[2];
    assign auto_recal = ctrl[3];
    assign out_en_a_bit = ctrl[4];
    assign out_en_b_bit = ctrl[5];

    // Select read data by the address just received
    assign status = {1'b0, band, lost, searching, cal_fail, locked};
    assign count_low = last_count[7:0];
    assign count_high = {6'b0, last_count[9:8]};

    always_comb begin
        case (header_address)
            ADDR_CTRL: read_data = ctrl;
            ADDR_STATUS: read_data = status;
            ADDR_COUNT_LOW: read_data = count_low;
            ADDR_COUNT_HIGH: read_data = count_high;
            ADDR_SCRATCH: read_data = scratch;
            default: read_data = 8'h00;
        endcase
    end

    // Shift frames on the synchronised rising edge of sclk
    // sdo moves just after the master has sampled the previous bit, which leaves
    // it about 25 ns of setup at 20 MHz. Shifting on the synchronised falling edge
    // would deliver the bit after the master's next rising edge.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sclk_last <= 1'b0;
            bit_count <= '0;
            shift <= '0;
            address <= '0;
            reading <= 1'b0;
            transmit <= '0;
            sdo <= 1'b0;
            ctrl <= CTRL_RESET;
            scratch <= '0;
            recal_request <= 1'b0;
        end else begin
            sclk_last <= sclk_sync;
            recal_request <= 1'b0;
            if (csb_sync) begin
                bit_count <= '0;
                reading <= 1'b0;
                sdo <= 1'b0;
            end else if (sclk_rise) begin
                shift <= data_in[6:0];
                if (bit_count != 5'd16) begin
                    bit_count <= bit_count + 5'd1;
                end

                // Latch the header and present the first read bit
                if (bit_count == 5'd7) begin
                    address <= header_address;
                    reading <= header_read;
                    if (header_read) begin
                        sdo <= read_data[7];
                        transmit <= {read_data[6:0], 1'b0};
                    end
                end else if (bit_count >= 5'd8 && bit_count <= 5'd14) begin
                    if (reading) begin
                        sdo <= transmit[7];
                        transmit <= {transmit[6:0], 1'b0};
                    end

                // Release sdo or write on the last bit
                end else if (bit_count == 5'd15) begin
                    sdo <= 1'b0;
                    if (!reading) begin
                        case (address)
                            ADDR_CTRL: ctrl <= data_in & CTRL_MASK;
                            ADDR_COMMAND: recal_request <= data_in[0];
                            ADDR_SCRATCH: scratch <= data_in;
                            default: begin
                            end
                        endcase
                    end
                end
            end
        end
    end

endmodule
