// seq is the start-up sequencer. After reset or a reference loss it waits for the reference to
// be qualified, runs band search unless skipped, then enters RUN and lets the accumulator count.
// With band search skipped, the start from IDLE loads the enabled overrides on the edge that
// enters RUN, and no other start reads them. inj_en rises one REFB cycle after RUN is entered, so
// the codes of the start (band search's start code or the overrides), which reach the line on the
// REFB fall after that edge, are on the line before any REFB rise that div8sel can take as the
// first of its count. A loss of lock reruns band search, and a second rail
// after one rerun sets band_fail, unless lock was qualified in between. A rail that a band change
// can leave is not a loss (mdll_ctrl), so lost_at_rail comes only at the ends of the range or with
// no valid band step. With band search skipped
// a loss of lock away from a rail restarts injection with the codes held. A reference loss while
// running resumes with the codes held, any other loss starts again from IDLE or band search.

module seq (
    input  logic refb,
    input  logic refb_rst_n,
    input  logic run_clear_n,
    input  logic ref_lost,
    input  logic run,
    input  logic locked,
    input  logic search_skip,
    input  logic search_done,
    input  logic search_fail,
    input  logic lost,
    input  logic lost_at_rail,
    output logic search,
    output logic load,
    output logic accumulate,
    output logic inj_en,
    output logic band_fail
);

    localparam int QUALIFY_EDGES = 4;

    typedef enum logic [2:0] {
        WAIT_REF = 3'd0,
        IDLE     = 3'd1,
        SEARCH   = 3'd2,
        RUN      = 3'd3,
        FAIL     = 3'd4
    } state_t;

    state_t state, next_state;
    logic resume, next_resume;
    logic rail_rerun, next_rail_rerun;
    logic [2:0] qualify;

    // Next state
    always_comb begin
        next_state = state;
        next_resume = resume;
        next_rail_rerun = rail_rerun;

        case (state)
            WAIT_REF:
                if (!ref_lost && qualify == 3'(QUALIFY_EDGES)) begin
                    if (!run)
                        next_state = IDLE;
                    else if (resume)
                        next_state = RUN;
                    else if (search_skip)
                        next_state = IDLE;
                    else
                        next_state = SEARCH;
                end
            IDLE:
                if (run && search_skip)
                    next_state = RUN;
                else if (run)
                    next_state = SEARCH;
            SEARCH:
                if (search_done)
                    next_state = RUN;
                else if (search_fail)
                    next_state = FAIL;
            RUN:
                if (lost && !search_skip) begin
                    if (lost_at_rail && rail_rerun)
                        next_state = FAIL;
                    else
                        next_state = SEARCH;
                    next_rail_rerun = rail_rerun || lost_at_rail;
                end else if (lost && !lost_at_rail) begin
                    // With band search skipped, a lost lock restarts injection with the codes held,
                    // so div8sel re-phases its count on the reference as it found it.
                    next_state = WAIT_REF;
                    next_resume = 1'b1;
                end else if (locked) begin
                    next_rail_rerun = 1'b0;
                end
            default: ;
        endcase

        if (state != WAIT_REF && state != IDLE && !run)
            next_state = IDLE;

        if (ref_lost) begin
            next_state = WAIT_REF;
            next_resume = (state == RUN) || (state == WAIT_REF && resume);
        end

        if (next_state == IDLE) begin
            next_resume = 1'b0;
            next_rail_rerun = 1'b0;
        end
    end

    // State
    always_ff @(posedge refb or negedge refb_rst_n) begin
        if (!refb_rst_n) begin
            state <= WAIT_REF;
            resume <= 1'b0;
            rail_rerun <= 1'b0;
            qualify <= '0;
            band_fail <= 1'b0;
        end else begin
            state <= next_state;
            resume <= next_resume;
            rail_rerun <= next_rail_rerun;

            if (ref_lost || state != WAIT_REF)
                qualify <= '0;
            else if (qualify != 3'(QUALIFY_EDGES))
                qualify <= qualify + 1'b1;

            if (next_state == FAIL)
                band_fail <= 1'b1;
            else if (next_state == IDLE || (state == SEARCH && search_done))
                band_fail <= 1'b0;
        end
    end

    // Injection enable
    // inj_en rises on the first REFB rise after the edge that enters RUN, half a REFB period
    // after the start's codes reached the line, and falls on the edge that leaves RUN. ref_lost
    // clears it through run_clear_n, with no REFB edge needed.
    always_ff @(posedge refb or negedge run_clear_n) begin
        if (!run_clear_n)
            inj_en <= 1'b0;
        else
            inj_en <= (state == RUN) && (next_state == RUN);
    end

    assign search = (state == SEARCH);
    assign load = (state == IDLE) && (next_state == RUN);
    assign accumulate = (state == RUN) || (state == WAIT_REF && resume);

endmodule
