// mdll_ctrl for the transistor loop bench, run inside ngspice through d_cosim and Icarus.
`timescale 1ps / 1ps

module loop_top #(
    parameter int BAND = 8,
    parameter int PRESET = 512,
    parameter int K = 4,
    parameter int FIRST_STEP = 2,
    parameter int ACQUIRE_STEP = 2
) (
    // d_cosim takes one vector each way, first bit listed on the instance as the MSB
    input  wire [10:0] from_spice,
    output wire [18:0] to_spice
);

    wire       refb      = from_spice[10];
    wire       early     = from_spice[9];
    wire       rst_n     = from_spice[8];
    wire       div8      = from_spice[7];
    wire       injecting = from_spice[6];
    wire [3:0] cnt       = from_spice[5:2];
    wire       enable    = from_spice[1];
    wire       acquire   = from_spice[0];

    // Register writes
    // The overrides go in first, then control is written on every REFB rise, so run follows
    // enable and the acquire-force bit follows acquire. Band search is always skipped here. The
    // acquisition step field holds FIRST_STEP, and ACQUIRE_STEP while acquire is high.
    reg [1:0] reset_chain;
    reg [1:0] step;
    reg       reg_we;
    reg [2:0] reg_addr;
    reg [7:0] reg_wdata;

    always @(posedge refb or negedge rst_n)
        if (!rst_n)
            reset_chain <= 2'b00;
        else
            reset_chain <= {reset_chain[0], 1'b1};

    always @(posedge refb or negedge rst_n)
        if (!rst_n) begin
            step <= 2'd0;
            reg_we <= 1'b0;
            reg_addr <= 3'd0;
            reg_wdata <= 8'd0;
        end else if (reset_chain[1]) begin
            reg_we <= 1'b1;
            case (step)
                2'd0: begin
                    reg_addr <= 3'd1;
                    reg_wdata <= 8'h80 | 8'(BAND);
                end
                2'd1: begin
                    reg_addr <= 3'd2;
                    reg_wdata <= 8'(PRESET);
                end
                2'd2: begin
                    reg_addr <= 3'd3;
                    reg_wdata <= 8'h80 | 8'(PRESET >> 8);
                end
                default: begin
                    reg_addr <= 3'd0;
                    reg_wdata <= {acquire ? 2'(ACQUIRE_STEP) : 2'(FIRST_STEP), 3'(K), acquire, 1'b1, enable};
                end
            endcase
            if (step != 2'd3)
                step <= step + 2'd1;
        end

    wire [9:0] fine;
    wire [3:0] band;
    wire       inj_en, locked, band_fail, ref_lost;

    mdll_ctrl #(
        .AUTO_START(1'b0),
        .RESET_BAND(4'(BAND)),
        .RESET_FINE(10'(PRESET))
    ) control (
        .rst_n(rst_n),
        .refb(refb),
        .div8(div8),
        .cnt(cnt),
        .early(early),
        .injecting(injecting),
        .reg_addr(reg_addr),
        .reg_wdata(reg_wdata),
        .reg_we(reg_we),
        .reg_rdata(),
        .band(band),
        .fine(fine),
        .inj_en(inj_en),
        .locked(locked),
        .band_fail(band_fail),
        .ref_lost(ref_lost)
    );

    // tracking is the accumulator's own flag, so the bench can open its locked window at the
    // decisions' first change of sign at 1 LSB
    assign to_spice = {fine, band, inj_en, locked, band_fail, ref_lost, control.accumulator.tracking};

endmodule
