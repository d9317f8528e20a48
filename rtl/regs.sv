// Registers of mdll_ctrl, written and read on REFB

module regs #(
    parameter int F = 10,
    parameter bit AUTO_START = 1'b1
) (
    input  logic         refb,
    input  logic         refb_rst_n,
    input  logic [2:0]   reg_addr,
    input  logic [7:0]   reg_wdata,
    input  logic         reg_we,
    output logic [7:0]   reg_rdata,

    output logic         run,
    output logic         search_skip,
    output logic         acquire,
    output logic [2:0]   k,
    output logic [1:0]   acquire_step,
    output logic         band_override_en,
    output logic [3:0]   band_override,
    output logic         fine_override_en,
    output logic [F-1:0] fine_override,

    input  logic         locked,
    input  logic         band_fail,
    input  logic         ref_lost,
    input  logic         inj_en,
    input  logic [3:0]   band,
    input  logic [F-1:0] fine,
    input  logic [11:0]  last_count
);

    localparam logic [7:0] CONTROL_RESET = {2'd2, 3'd4, 1'b0, 1'b0, AUTO_START};

    logic [7:0] control;
    logic [7:0] band_register;
    logic [7:0] fine_low;
    logic [7:0] fine_high;

    // Writable registers
    always_ff @(posedge refb or negedge refb_rst_n) begin
        if (!refb_rst_n) begin
            control <= CONTROL_RESET;
            band_register <= 8'd8;
            fine_low <= 8'd0;
            fine_high <= 8'd2;
        end else if (reg_we) begin
            case (reg_addr)
                3'd0: control <= reg_wdata;
                3'd1: band_register <= {reg_wdata[7], 3'b000, reg_wdata[3:0]};
                3'd2: fine_low <= reg_wdata;
                3'd3: fine_high <= {reg_wdata[7], 5'b00000, reg_wdata[1:0]};
                default: ;
            endcase
        end
    end

    assign run = control[0];
    assign search_skip = control[1];
    assign acquire = control[2];
    assign k = control[5:3];
    assign acquire_step = control[7:6];
    assign band_override_en = band_register[7];
    assign band_override = band_register[3:0];
    assign fine_override_en = fine_high[7];
    assign fine_override = F'({fine_high[1:0], fine_low});

    // Read mux
    logic [7:0] status;
    logic [7:0] count_low;
    logic [7:0] count_high;
    logic [7:0] fine_top;

    assign status = {band, inj_en, ref_lost, band_fail, locked};
    assign count_low = last_count[7:0];
    assign count_high = {4'b0000, last_count[11:8]};
    assign fine_top = fine[F-1:F-8];

    always_comb begin
        case (reg_addr)
            3'd0: reg_rdata = control;
            3'd1: reg_rdata = band_register;
            3'd2: reg_rdata = fine_low;
            3'd3: reg_rdata = fine_high;
            3'd4: reg_rdata = status;
            3'd5: reg_rdata = count_low;
            3'd6: reg_rdata = count_high;
            default: reg_rdata = fine_top;
        endcase
    end

endmodule
