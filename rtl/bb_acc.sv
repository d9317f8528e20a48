// bb_acc integrates the detector's decisions into the fine code, 1 LSB per decision in
// acquisition and 2^-K LSB per decision once tracking starts at the first change of sign, with
// the fraction at one half. The decision made at REFB rising edge n is captured on the falling
// edge after it, added on rising edge n+1 and copied to the fine output on the falling edge
// after that, so the line holds the new code before rising edge n+2. While enable is low the
// accumulator holds the preset, and the decision made at the restart edge (the first rising
// edge with enable high) is dropped. While hold is high with enable high, the accumulator and its
// tracking state stay as they are. The code saturates at both ends, where rail is asserted.

module bb_acc #(
    parameter int F = 9,
    parameter logic [F-1:0] RESET_CODE = F'(1) << (F - 1)
) (
    input  logic         clk,
    input  logic         rst_n,
    input  logic         enable,
    input  logic         hold,
    input  logic         acquire,
    input  logic         early,
    input  logic [2:0]   k,
    input  logic [F-1:0] preset,
    output logic [F-1:0] fine,
    output logic         tracking,
    output logic         rail
);

    localparam int FRACTION = 7;
    localparam int WIDTH = F + FRACTION;
    localparam logic [FRACTION-1:0] HALF = FRACTION'(1) << (FRACTION - 1);
    localparam logic [F-1:0] CODE_MAX = '1;

    logic [WIDTH-1:0] accumulator;
    logic [F-1:0] code;
    logic decision;
    logic decision_counts;
    logic enable_seen;
    logic acquire_seen;
    logic have_previous;
    logic previous_decision;

    assign code = accumulator[WIDTH-1:FRACTION];

    // Decision capture
    // REFB's rising edge races the detector's decision, so early is taken half a period later.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            decision <= 1'b0;
        else
            decision <= early;
    end

    // Tracking step
    // A K below 4 is taken as 4, so a cleared register cannot raise the loop gain.
    logic [2:0] k_used;
    logic [WIDTH-1:0] step;
    logic [WIDTH:0] raised;
    logic [WIDTH:0] lowered;
    logic [WIDTH-1:0] tracked;

    assign k_used = (k < 3'd4) ? 3'd4 : k;
    assign step = WIDTH'(1) << (3'(FRACTION) - k_used);
    assign raised = {1'b0, accumulator} + {1'b0, step};
    assign lowered = {1'b0, accumulator} - {1'b0, step};

    assign tracked = decision ? (raised[WIDTH] ? '1 : raised[WIDTH-1:0])
                              : (lowered[WIDTH] ? '0 : lowered[WIDTH-1:0]);

    // Acquisition step
    // The fraction sits at one half all through acquisition, so tracking starts from there.
    logic [F-1:0] code_up;
    logic [F-1:0] code_down;
    logic [WIDTH-1:0] acquired;

    assign code_up = (code == CODE_MAX) ? code : code + 1'b1;
    assign code_down = (code == '0) ? code : code - 1'b1;
    assign acquired = {decision ? code_up : code_down, HALF};

    // Gain selection
    // The decision that first changes sign still moves a whole LSB, and tracking takes over
    // from the next one. Acquire forces the 1 LSB gain at once and restarts tracking one edge
    // after it falls.
    logic tracking_gain;
    logic sign_change;
    logic tracking_next;

    assign tracking_gain = tracking && !acquire;
    assign sign_change = decision_counts && have_previous && (decision != previous_decision);
    assign tracking_next = !acquire && (tracking || acquire_seen || sign_change);

    // Accumulator
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            accumulator <= {RESET_CODE, HALF};
            decision_counts <= 1'b0;
            enable_seen <= 1'b0;
            acquire_seen <= 1'b0;
            tracking <= 1'b0;
            have_previous <= 1'b0;
            previous_decision <= 1'b0;
        end else if (!enable) begin
            accumulator <= {preset, HALF};
            decision_counts <= 1'b0;
            enable_seen <= 1'b0;
            acquire_seen <= 1'b0;
            tracking <= 1'b0;
            have_previous <= 1'b0;
            previous_decision <= 1'b0;
        end else if (!hold) begin
            enable_seen <= 1'b1;
            decision_counts <= enable_seen;
            acquire_seen <= acquire;
            tracking <= tracking_next;
            if (decision_counts) begin
                accumulator <= tracking_gain ? tracked : acquired;
                have_previous <= 1'b1;
                previous_decision <= decision;
            end
        end
    end

    // Code output
    // The code changes on the falling edge, in the half period away from the sampled edge.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            fine <= RESET_CODE;
        else
            fine <= code;
    end

    assign rail = (fine == '0) || (fine == CODE_MAX);

endmodule
