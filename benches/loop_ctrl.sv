// Loop control for the transistor loop bench, run inside ngspice through d_cosim and Icarus.
`timescale 1ps / 1ps

module loop_ctrl #(
    parameter int BAND = 8,
    parameter int PRESET = 512,
    parameter int K = 4
) (
    // d_cosim takes one vector each way, first bit listed on the instance as the MSB
    input  wire [4:0]  from_spice,
    output wire [14:0] to_spice
);

    wire refb    = from_spice[4];
    wire early   = from_spice[3];
    wire rst_n   = from_spice[2];
    wire enable  = from_spice[1];
    wire acquire = from_spice[0];

    // The accumulator's enable follows inj_en by one REFB rising edge. div8sel injects the
    // reference edge after the first one it sees, so the accumulator drops the decision of
    // that restart edge and counts from the next.
    reg accumulate;
    always @(posedge refb or negedge rst_n)
        if (!rst_n)
            accumulate <= 1'b0;
        else
            accumulate <= enable;

    wire [9:0] fine;
    wire [3:0] band = 4'(BAND);

    bb_acc #(
        .F(10),
        .RESET_CODE(10'(PRESET))
    ) fine_control (
        .clk(refb),
        .rst_n(rst_n),
        .enable(accumulate),
        .acquire(acquire),
        .early(early),
        .k(3'(K)),
        .preset(10'(PRESET)),
        .fine(fine),
        .tracking(),
        .rail()
    );

    // Injection follows enable directly, because this bench has no start-up sequencer
    assign to_spice = {fine, band, enable};

endmodule
