// band_search picks the delay-line codes before injection. It runs a binary search over the 16
// bands at fine code 0 and then over the top two fine bits, each trial counting ring cycles over
// 32 reference cycles against 8 a cycle. The ring position is kept in the DIV8 domain as two
// counts, one on each DIV8 edge, and the sampled cnt picks the count away from its update.
// From the counts of the found band at fine 0 and 512 and of its slower neighbour at fine 0 it
// works out the band step in fine LSB, the fine code of the neighbouring band that gives the ring
// the period of a band end, for the band changes at a rail in lock. Outside a search the codes
// take the enabled overrides only when seq asks for them with load, and the band moves by one
// when mdll_ctrl asks for a band change.

module band_search #(
    parameter int F = 10,
    parameter logic [3:0] RESET_BAND = 4'd8,
    parameter logic [F-1:0] RESET_FINE = F'(1) << (F - 1)
) (
    input  logic         refb,
    input  logic         refb_rst_n,
    input  logic         div8,
    input  logic         div8_rst_n,
    input  logic [3:0]   cnt,
    input  logic         search,
    input  logic         load,
    input  logic         band_override_en,
    input  logic [3:0]   band_override,
    input  logic         fine_override_en,
    input  logic [F-1:0] fine_override,
    input  logic         band_down,
    input  logic         band_up,
    output logic [3:0]   band,
    output logic [F-1:0] fine,
    output logic         busy,
    output logic         done,
    output logic         fail,
    output logic [11:0]  last_count,
    output logic [F-1:0] band_step,
    output logic         band_step_valid
);

    localparam int COUNT_WIDTH = 9;
    localparam int POSITION_WIDTH = COUNT_WIDTH + 3;
    localparam int WINDOW = 32;
    localparam logic [POSITION_WIDTH-1:0] TARGET = POSITION_WIDTH'(8 * WINDOW);

    // A trial starts counting once the new codes have reached the ring and the position pipeline.
    localparam int SETTLE = 2;
    localparam int PIPELINE = 3;
    localparam int START_TICK = SETTLE + PIPELINE;
    localparam int END_TICK = START_TICK + WINDOW;

    localparam logic [F-1:0] FINE_MAX = '1;
    localparam logic [F-1:0] FINE_MSB = F'(1) << (F - 1);

    // DIV8 counts
    // The falling-edge count copies the rising-edge one, so both name the same period whatever
    // phase the DIV8 reset was released at.
    logic [COUNT_WIDTH-1:0] rise_count;
    logic [COUNT_WIDTH-1:0] fall_count;

    always_ff @(posedge div8 or negedge div8_rst_n) begin
        if (!div8_rst_n)
            rise_count <= '0;
        else
            rise_count <= rise_count + 1'b1;
    end

    always_ff @(negedge div8 or negedge div8_rst_n) begin
        if (!div8_rst_n)
            fall_count <= '0;
        else
            fall_count <= rise_count;
    end

    // Sampling on REFB
    logic [COUNT_WIDTH-1:0] rise_first, rise_second;
    logic [COUNT_WIDTH-1:0] fall_first, fall_second;
    logic [3:0] cnt_first, cnt_second;

    always_ff @(posedge refb or negedge refb_rst_n) begin
        if (!refb_rst_n) begin
            rise_first <= '0;
            rise_second <= '0;
            fall_first <= '0;
            fall_second <= '0;
            cnt_first <= '0;
            cnt_second <= '0;
        end else begin
            rise_first <= rise_count;
            rise_second <= rise_first;
            fall_first <= fall_count;
            fall_second <= fall_first;
            cnt_first <= cnt;
            cnt_second <= cnt_first;
        end
    end

    // Ring position
    // DIV8 is cnt[3]: it rises entering phase 4 and falls entering phase 0. Phases 2 to 5 read
    // the falling-edge count, the others the rising-edge count less the rise of phase 4.
    logic [2:0] phase;
    logic [COUNT_WIDTH-1:0] periods;
    logic [POSITION_WIDTH-1:0] position;

    logic [2:0] ones;

    assign ones = 3'(cnt_second[0]) + 3'(cnt_second[1]) + 3'(cnt_second[2]) + 3'(cnt_second[3]);
    assign phase = cnt_second[3] ? 3'(4'd8 - 4'(ones)) : ones;

    always_comb begin
        if (phase >= 3'd2 && phase <= 3'd5)
            periods = fall_second;
        else if (phase >= 3'd4)
            periods = rise_second - 1'b1;
        else
            periods = rise_second;
    end

    always_ff @(posedge refb or negedge refb_rst_n) begin
        if (!refb_rst_n)
            position <= '0;
        else
            position <= {periods, phase};
    end

    // Trial sequence
    // Trials 0 to 3 set the band bits from the top, 4 checks band 0 when no band reached the
    // target, 5 and 6 set the top two fine bits, and 7 checks the slowest code of band 15.
    logic searching;
    logic search_seen;
    logic [2:0] trial;
    logic [5:0] tick;
    logic [POSITION_WIDTH-1:0] start_position;
    logic [POSITION_WIDTH-1:0] count;
    logic fast;
    logic [3:0] result_band;
    logic [1:0] result_top;
    logic [3:0] next_band;
    logic [1:0] next_top;
    logic [2:0] following;

    // Counts kept for the band step: the last band trial that read fast is the found band at fine 0,
    // the last that read slow its slower neighbour, and with no slow trial (band 15) the fast
    // trial before the last is band 14. Trial 5 counts the found band at fine 512.
    logic [POSITION_WIDTH-1:0] fast_count;
    logic [POSITION_WIDTH-1:0] earlier_fast_count;
    logic [POSITION_WIDTH-1:0] slow_count;
    logic slow_seen;

    // A trial reaches the target only with one count to spare. A band whose fastest code counts
    // the target within the one-count error of a trial would start injection at its fast rail.
    assign count = position - start_position;
    assign fast = count > TARGET + 1'b1;
    assign busy = searching;

    always_comb begin
        next_band = result_band;
        next_top = result_top;
        if (fast) begin
            case (trial)
                3'd0: next_band = result_band | 4'b1000;
                3'd1: next_band = result_band | 4'b0100;
                3'd2: next_band = result_band | 4'b0010;
                3'd3: next_band = result_band | 4'b0001;
                3'd5: next_top = 2'b10;
                3'd6: next_top = result_top | 2'b01;
                default: ;
            endcase
        end
    end

    always_comb begin
        if (trial == 3'd3 && next_band == 4'd0)
            following = 3'd4;
        else if (trial == 3'd3)
            following = 3'd5;
        else
            following = trial + 1'b1;
    end

    function automatic logic [3:0] trial_band(input logic [2:0] index, input logic [3:0] partial);
        case (index)
            3'd0: trial_band = 4'b1000;
            3'd1: trial_band = partial | 4'b0100;
            3'd2: trial_band = partial | 4'b0010;
            3'd3: trial_band = partial | 4'b0001;
            3'd4: trial_band = 4'd0;
            3'd7: trial_band = 4'd15;
            default: trial_band = partial;
        endcase
    endfunction

    function automatic logic [F-1:0] trial_fine(input logic [2:0] index, input logic [1:0] top);
        case (index)
            3'd5: trial_fine = FINE_MSB;
            3'd6: trial_fine = {top[1], 1'b1, {(F - 2){1'b0}}};
            3'd7: trial_fine = FINE_MAX;
            default: trial_fine = '0;
        endcase
    endfunction

    // Band step
    // H = 512 (c(b, 0) - c(b + 1, 0)) / (c(b, 0) - c(b, 512)) LSB, by restoring division one
    // quotient bit a REFB cycle from the end of trial 5, well inside trial 6's 37 cycles. The
    // fine curve is taken as straight and the neighbouring bands' spans as equal: the bands step
    // by about a third of a span, and a step outside 64 to 959 LSB (bands that hardly differ or
    // hardly overlap) is not valid, so that a band change always lands 64 LSB or more inside
    // the new band.
    localparam int STEP_MIN = 64;
    localparam int STEP_MAX = 959;
    localparam int DIVIDEND_WIDTH = POSITION_WIDTH + F;

    logic signed [POSITION_WIDTH:0] band_difference;
    logic signed [POSITION_WIDTH:0] half_span;
    logic [DIVIDEND_WIDTH-1:0] remainder;
    logic [DIVIDEND_WIDTH-1:0] divisor;
    logic [F-1:0] quotient;
    logic [3:0] quotient_bit;
    logic dividing;
    logic step_measured;
    logic [DIVIDEND_WIDTH-1:0] shifted_divisor;

    assign band_difference = slow_seen ? $signed({1'b0, fast_count}) - $signed({1'b0, slow_count})
                                       : $signed({1'b0, earlier_fast_count}) - $signed({1'b0, fast_count});
    assign half_span = $signed({1'b0, fast_count}) - $signed({1'b0, count});
    assign shifted_divisor = divisor << quotient_bit;

    always_ff @(posedge refb or negedge refb_rst_n) begin
        if (!refb_rst_n) begin
            remainder <= '0;
            divisor <= '0;
            quotient <= '0;
            quotient_bit <= '0;
            dividing <= 1'b0;
            step_measured <= 1'b0;
        end else if (search && !search_seen) begin
            dividing <= 1'b0;
            step_measured <= 1'b0;
        end else if (searching && trial == 3'd5 && tick == 6'(END_TICK)) begin
            // The quotient fits in F bits only for a band difference under the whole span.
            if (band_difference > 0 && half_span > 0 && band_difference < (half_span <<< 1)) begin
                remainder <= DIVIDEND_WIDTH'(band_difference) << (F - 1);
                divisor <= DIVIDEND_WIDTH'(half_span);
                quotient <= '0;
                quotient_bit <= 4'(F - 1);
                dividing <= 1'b1;
            end
            step_measured <= 1'b0;
        end else if (dividing) begin
            if (remainder >= shifted_divisor) begin
                remainder <= remainder - shifted_divisor;
                quotient[quotient_bit] <= 1'b1;
            end
            if (quotient_bit == '0) begin
                dividing <= 1'b0;
                step_measured <= 1'b1;
            end else begin
                quotient_bit <= quotient_bit - 1'b1;
            end
        end
    end

    always_ff @(posedge refb or negedge refb_rst_n) begin
        if (!refb_rst_n) begin
            searching <= 1'b0;
            search_seen <= 1'b0;
            done <= 1'b0;
            fail <= 1'b0;
            trial <= '0;
            tick <= '0;
            start_position <= '0;
            result_band <= '0;
            result_top <= '0;
            last_count <= '0;
            band <= RESET_BAND;
            fine <= RESET_FINE;
            fast_count <= '0;
            earlier_fast_count <= '0;
            slow_count <= '0;
            slow_seen <= 1'b0;
            band_step <= '0;
            band_step_valid <= 1'b0;
        end else begin
            search_seen <= search;

            if (!search) begin
                searching <= 1'b0;
                done <= 1'b0;
                fail <= 1'b0;
                if (load && fine_override_en)
                    fine <= fine_override;
                if (load && band_override_en)
                    band <= band_override;
                else if (band_down && band != 4'd0)
                    band <= band - 1'b1;
                else if (band_up && band != 4'd15)
                    band <= band + 1'b1;

            end else if (!search_seen) begin
                // Start
                searching <= 1'b1;
                done <= 1'b0;
                fail <= 1'b0;
                trial <= 3'd0;
                tick <= '0;
                result_band <= '0;
                result_top <= '0;
                band <= trial_band(3'd0, 4'd0);
                fine <= '0;
                slow_seen <= 1'b0;
                band_step_valid <= 1'b0;

            end else if (searching) begin
                tick <= tick + 1'b1;
                if (tick == 6'(START_TICK))
                    start_position <= position;

                if (tick == 6'(END_TICK)) begin
                    // Trial result
                    last_count <= count;
                    result_band <= next_band;
                    result_top <= next_top;
                    tick <= '0;
                    if (trial <= 3'd4 && fast) begin
                        earlier_fast_count <= fast_count;
                        fast_count <= count;
                    end else if (trial <= 3'd3) begin
                        slow_count <= count;
                        slow_seen <= 1'b1;
                    end

                    if ((trial == 3'd4 && !fast) || (trial == 3'd7 && fast)) begin
                        searching <= 1'b0;
                        fail <= 1'b1;
                    end else if (trial == 3'd7 || (trial == 3'd6 && !(next_band == 4'd15 && next_top == 2'b11))) begin
                        searching <= 1'b0;
                        done <= 1'b1;
                        band <= next_band;
                        fine <= {next_top, 1'b1, {(F - 3){1'b0}}};
                        band_step <= quotient;
                        band_step_valid <= step_measured && quotient >= F'(STEP_MIN) && quotient <= F'(STEP_MAX);
                    end else begin
                        trial <= following;
                        band <= trial_band(following, next_band);
                        fine <= trial_fine(following, next_top);
                    end
                end
            end
        end
    end

endmodule
