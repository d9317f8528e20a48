// ref_watchdog watches REFB from the DIV8 domain, which keeps running when the reference stops
// because the select window closes by itself. A 3-bit Gray count of REFB rises crosses into
// DIV8 through two flip-flops, and QUIET_LIMIT DIV8 periods without a change raise lost. ref_lost is
// set from lost at once, with no REFB edge, and falls two REFB rises after lost has cleared.

module ref_watchdog #(
    parameter int QUIET_LIMIT = 9
) (
    input  logic refb,
    input  logic refb_rst_n,
    input  logic div8,
    input  logic div8_rst_n,
    output logic ref_lost
);

    // Reference count
    // A plain toggle aliases when DIV8 runs at half the reference rate, as it can in band search.
    // The Gray count repeats only every 8 reference periods, longer than the slowest DIV8 period
    // at the fastest reference, so two DIV8 samples of a running reference always differ.
    logic [2:0] rises;
    logic [2:0] gray;
    logic [2:0] rises_next;

    assign rises_next = rises + 1'b1;

    always_ff @(posedge refb or negedge refb_rst_n) begin
        if (!refb_rst_n) begin
            rises <= '0;
            gray <= '0;
        end else begin
            rises <= rises_next;
            gray <= rises_next ^ (rises_next >> 1);
        end
    end

    // Crossing into DIV8
    logic [2:0] gray_first, gray_second, gray_previous;

    always_ff @(posedge div8 or negedge div8_rst_n) begin
        if (!div8_rst_n) begin
            gray_first <= '0;
            gray_second <= '0;
            gray_previous <= '0;
        end else begin
            gray_first <= gray;
            gray_second <= gray_first;
            gray_previous <= gray_second;
        end
    end

    // Quiet count
    // lost leaves reset high, so the reference is qualified after every reset as after a loss.
    logic [3:0] quiet;
    logic lost;

    always_ff @(posedge div8 or negedge div8_rst_n) begin
        if (!div8_rst_n) begin
            quiet <= '0;
            lost <= 1'b1;
        end else if (gray_second != gray_previous) begin
            quiet <= '0;
            lost <= 1'b0;
        end else if (quiet == 4'(QUIET_LIMIT)) begin
            lost <= 1'b1;
        end else begin
            quiet <= quiet + 1'b1;
        end
    end

    // Release on REFB
    // lost sets both flip-flops asynchronously because a stopped REFB cannot clock them.
    logic [1:0] release_chain;

    always_ff @(posedge refb or posedge lost) begin
        if (lost)
            release_chain <= 2'b11;
        else
            release_chain <= {release_chain[0], 1'b0};
    end

    assign ref_lost = release_chain[1];

endmodule
