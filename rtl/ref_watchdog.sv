// ref_watchdog watches REFB from the DIV8 domain, which keeps running when the reference stops
// because the select window closes by itself. A toggle of every REFB rise crosses into DIV8
// through two flip-flops, and QUIET_LIMIT DIV8 periods without a change raise lost. ref_lost is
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

    // Reference toggle
    logic toggle;

    always_ff @(posedge refb or negedge refb_rst_n) begin
        if (!refb_rst_n)
            toggle <= 1'b0;
        else
            toggle <= !toggle;
    end

    // Crossing into DIV8
    logic [2:0] toggle_seen;

    always_ff @(posedge div8 or negedge div8_rst_n) begin
        if (!div8_rst_n)
            toggle_seen <= '0;
        else
            toggle_seen <= {toggle_seen[1:0], toggle};
    end

    // Quiet count
    // lost leaves reset high, so the reference is qualified after every reset as after a loss.
    logic [3:0] quiet;
    logic lost;

    always_ff @(posedge div8 or negedge div8_rst_n) begin
        if (!div8_rst_n) begin
            quiet <= '0;
            lost <= 1'b1;
        end else if (toggle_seen[2] != toggle_seen[1]) begin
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
