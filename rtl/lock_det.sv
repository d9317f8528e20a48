// lock_det qualifies lock and watches it while the accumulator counts decisions. Lock is flagged
// after 64 cycles with the fine code inside a 4-LSB window. Once locked, more than 2^(K+2) + 4
// decisions of one sign drop it, so tracking, slow drift and the accumulator's re-acquisition after
// a supply step keep it. A band change at a rail (jump) starts the run and the window again and
// keeps the flag. A rail that no band change can leave, at any time while counting, is reported
// as lost, and the sequencer reruns band search.

module lock_det #(
    parameter int F = 10
) (
    input  logic         refb,
    input  logic         clear_n,
    input  logic         active,
    input  logic         early,
    input  logic [F-1:0] fine,
    input  logic         rail,
    input  logic         jump,
    input  logic [2:0]   k,
    output logic         locked,
    output logic         lost,
    output logic         lost_at_rail
);

    localparam int QUALIFY = 64;
    localparam int WINDOW = 4;

    // Decision capture
    logic decision;

    always_ff @(negedge refb or negedge clear_n) begin
        if (!clear_n)
            decision <= 1'b0;
        else
            decision <= early;
    end

    // Run length limit
    logic [2:0] k_used;
    logic [9:0] run_limit;

    assign k_used = (k < 3'd4) ? 3'd4 : k;
    assign run_limit = (10'd1 << (k_used + 3'd2)) + 10'd4;

    // Window and run length
    logic [F-1:0] low, high;
    logic [F-1:0] new_low, new_high;
    logic [6:0] qualified;
    logic [9:0] run_length;
    logic previous;
    logic run_too_long;

    assign new_low = (fine < low) ? fine : low;
    assign new_high = (fine > high) ? fine : high;
    assign run_too_long = run_length > run_limit;

    always_ff @(posedge refb or negedge clear_n) begin
        if (!clear_n) begin
            locked <= 1'b0;
            lost <= 1'b0;
            lost_at_rail <= 1'b0;
            low <= '0;
            high <= '0;
            qualified <= '0;
            run_length <= '0;
            previous <= 1'b0;
        end else if (!active || lost) begin
            locked <= 1'b0;
            lost <= 1'b0;
            lost_at_rail <= 1'b0;
            low <= fine;
            high <= fine;
            qualified <= '0;
            run_length <= '0;
        end else if (jump) begin
            low <= fine;
            high <= fine;
            qualified <= '0;
            run_length <= '0;
        end else begin
            previous <= decision;
            if (run_length == '0 || decision != previous)
                run_length <= 10'd1;
            else if (!run_too_long)
                run_length <= run_length + 1'b1;

            if (new_high - new_low >= F'(WINDOW)) begin
                low <= fine;
                high <= fine;
                qualified <= '0;
            end else begin
                low <= new_low;
                high <= new_high;
                if (qualified != 7'(QUALIFY))
                    qualified <= qualified + 1'b1;
            end

            if (qualified == 7'(QUALIFY))
                locked <= 1'b1;

            if (rail || (locked && run_too_long)) begin
                lost <= 1'b1;
                lost_at_rail <= rail;
                locked <= 1'b0;
            end
        end
    end

endmodule
