// Deliberately bad RTL for the synthesis check: one latch and one net with two drivers.
module latch_and_double_driver (
    input  logic       enable,
    input  logic [1:0] data,
    output logic [1:0] held,
    output logic       shared
);
    always @* begin
        if (enable)
            held = data;
    end

    assign shared = data[0];
    assign shared = data[1];
endmodule
