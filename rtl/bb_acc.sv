// bb_acc integrates the detector's decisions into the fine code. Acquisition starts with steps of
// 2^first_shift LSB and halves the step at each change of sign down to 1 LSB, and tracking moves
// 2^-K LSB per decision from the next change of sign at 1 LSB, with the fraction at one half. A
// run of 2^(K+1) + 4 decisions of one sign in tracking, more than tracking's own start can need,
// means that the lock point has moved, so the accumulator re-acquires from the code it holds: 1 LSB
// steps doubling every four decisions up to 16 LSB until the sign changes, then halving as in
// acquisition. The decision made at REFB rising edge n is captured on the falling
// edge after it, added on rising edge n+1 and copied to the fine output on the falling edge
// after that, so the line holds the new code before rising edge n+2. While enable is low the
// accumulator holds the preset, and the decision made at the restart edge (the first rising
// edge with enable high) is dropped. While hold is high with enable high, the accumulator and its
// tracking state stay as they are. A jump loads its code, for a band change at a rail, in place of
// the decision due at its edge, and re-acquires from it as after a long run. The code
// saturates at both ends, where rail is asserted.

module bb_acc #(
    parameter int F = 9,
    parameter logic [F-1:0] RESET_CODE = F'(1) << (F - 1)
) (
    input  logic         clk,
    input  logic         rst_n,
    input  logic         enable,
    input  logic         hold,
    input  logic         acquire,
    input  logic [2:0]   first_shift,
    input  logic         early,
    input  logic [2:0]   k,
    input  logic [F-1:0] preset,
    input  logic         jump,
    input  logic [F-1:0] jump_code,
    output logic [F-1:0] fine,
    output logic         tracking,
    output logic         rail
);

    localparam int FRACTION = 7;
    localparam int WIDTH = F + FRACTION;
    localparam logic [2:0] REACQUIRE_TOP_SHIFT = 3'd4;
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
    logic [2:0] shift;
    logic [8:0] run_length;
    logic reacquiring;
    logic [1:0] grow_count;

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
    logic tracking_gain;
    logic [2:0] k_used;
    logic [WIDTH-1:0] step;
    logic [WIDTH:0] raised;
    logic [WIDTH:0] lowered;
    logic [WIDTH-1:0] tracked;

    assign tracking_gain = tracking && !acquire;
    assign k_used = (k < 3'd4) ? 3'd4 : k;
    assign step = WIDTH'(1) << (3'(FRACTION) - k_used);
    assign raised = {1'b0, accumulator} + {1'b0, step};
    assign lowered = {1'b0, accumulator} - {1'b0, step};

    assign tracked = decision ? (raised[WIDTH] ? '1 : raised[WIDTH-1:0])
                              : (lowered[WIDTH] ? '0 : lowered[WIDTH-1:0]);

    // Run length
    // run_next counts the decisions of the present sign, this one included, and saturates.
    logic same_sign;
    logic [8:0] run_next;
    logic [8:0] reacquire_run;

    assign same_sign = have_previous && decision == previous_decision;
    assign run_next = !same_sign ? 9'd1 : (run_length == '1) ? run_length : run_length + 1'b1;
    assign reacquire_run = (9'd1 << ({1'b0, k_used} + 4'd1)) + 9'd4;

    // Acquisition step
    // The fraction sits at one half all through acquisition, so tracking starts from there. The
    // decision that changes sign already moves the halved step. A step that would reach a rail
    // is cut to the largest power of two that stays off it, so only a 1 LSB step can set rail
    // and a target near a rail is not mistaken for one beyond it.
    logic sign_change;
    logic acquire_rise;
    logic [2:0] shift_used;
    logic [F-1:0] distance;
    logic [F-1:0] room;
    logic [2:0] room_shift;
    logic [2:0] step_shift;
    logic [F-1:0] acquisition_step;
    logic [WIDTH-1:0] acquired;
    logic reacquire_start;
    logic grow;

    assign sign_change = decision_counts && have_previous && (decision != previous_decision);
    assign acquire_rise = acquire && !acquire_seen;

    // Re-acquisition from a long run in tracking, and its growing step
    assign reacquire_start = decision_counts && tracking_gain && run_next >= reacquire_run;
    assign grow = decision_counts && reacquiring && !sign_change && grow_count == 2'd3
                  && shift != REACQUIRE_TOP_SHIFT;

    assign shift_used = acquire_rise ? first_shift
                      : reacquire_start ? 3'd0
                      : (sign_change && shift != 3'd0) ? shift - 3'd1
                      : grow ? shift + 3'd1 : shift;

    assign distance = decision ? CODE_MAX - code : code;
    assign room = (distance == '0) ? '0 : distance - 1'b1;

    always_comb begin
        room_shift = 3'd0;
        for (int bit_index = 1; bit_index < F; bit_index++)
            if (room[bit_index])
                room_shift = (bit_index > 7) ? 3'd7 : 3'(bit_index);
    end

    assign step_shift = (shift_used > room_shift) ? room_shift : shift_used;
    assign acquisition_step = F'(1) << step_shift;
    assign acquired = {(distance == '0) ? code
                       : decision ? code + acquisition_step : code - acquisition_step, HALF};

    // Gain selection
    // The decision that changes sign at 1 LSB still moves a whole LSB, and tracking takes over
    // from the next one. A rising acquire restarts acquisition at the first step, holds off
    // tracking while high, and lets tracking restart one edge after it falls.
    logic tracking_next;

    assign tracking_next = !acquire && ((tracking && !reacquire_start) || acquire_seen
                                        || (sign_change && shift == 3'd0));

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
            shift <= 3'd0;
            run_length <= '0;
            reacquiring <= 1'b0;
            grow_count <= '0;
        end else if (!enable) begin
            accumulator <= {preset, HALF};
            decision_counts <= 1'b0;
            enable_seen <= 1'b0;
            acquire_seen <= 1'b0;
            tracking <= 1'b0;
            have_previous <= 1'b0;
            previous_decision <= 1'b0;
            shift <= first_shift;
            run_length <= '0;
            reacquiring <= 1'b0;
            grow_count <= '0;
        end else if (!hold && jump) begin
            accumulator <= {jump_code, HALF};
            enable_seen <= 1'b1;
            decision_counts <= enable_seen;
            acquire_seen <= acquire;
            tracking <= 1'b0;
            have_previous <= 1'b0;
            shift <= 3'd0;
            run_length <= '0;
            reacquiring <= 1'b1;
            grow_count <= '0;
        end else if (!hold) begin
            enable_seen <= 1'b1;
            decision_counts <= enable_seen;
            acquire_seen <= acquire;
            tracking <= tracking_next;
            if (acquire_rise)
                shift <= first_shift;
            else if (decision_counts && (!tracking_gain || reacquire_start))
                shift <= step_shift;
            if (acquire_rise || acquire || sign_change) begin
                reacquiring <= 1'b0;
                grow_count <= '0;
            end else if (reacquire_start) begin
                reacquiring <= 1'b1;
                grow_count <= '0;
            end else if (decision_counts && reacquiring) begin
                grow_count <= grow_count + 1'b1;
            end
            if (decision_counts) begin
                accumulator <= (tracking_gain && !reacquire_start) ? tracked : acquired;
                have_previous <= 1'b1;
                previous_decision <= decision;
                run_length <= run_next;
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
