// mdll_ctrl is the logic of the MDLL: start-up sequencer, band search, bang-bang accumulator,
// lock detector, reference watchdog and registers. Everything runs on REFB except the band-search
// counts and the watchdog, which run on DIV8 because DIV8 keeps going when the reference stops.
// ref_lost clears inj_en, the injecting flag and the lock detector without a REFB edge, and
// reaches seq and the accumulator's hold only through two REFB flip-flops. The accumulator counts
// decisions only while div8sel reports that its windows act. A fine rail while counting moves the
// band by one towards the code's way, with the fine code that band search's band step gives for
// the other band, and only a rail that no band change can leave is a loss.

module mdll_ctrl #(
    parameter bit AUTO_START = 1'b1,
    parameter logic [3:0] RESET_BAND = 4'd8,
    parameter logic [9:0] RESET_FINE = 10'd512
) (
    input  logic       rst_n,
    input  logic       refb,
    input  logic       div8,
    input  logic [3:0] cnt,
    input  logic       early,
    input  logic       injecting,
    input  logic [2:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    output logic [7:0] reg_rdata,
    output logic [3:0] band,
    output logic [9:0] fine,
    output logic       inj_en,
    output logic       locked,
    output logic       band_fail,
    output logic       ref_lost
);

    localparam int F = 10;

    // Reset synchronisers
    logic [1:0] refb_reset_chain;
    logic [1:0] div8_reset_chain;
    logic refb_rst_n;
    logic div8_rst_n;

    always_ff @(posedge refb or negedge rst_n) begin
        if (!rst_n)
            refb_reset_chain <= '0;
        else
            refb_reset_chain <= {refb_reset_chain[0], 1'b1};
    end

    always_ff @(posedge div8 or negedge rst_n) begin
        if (!rst_n)
            div8_reset_chain <= '0;
        else
            div8_reset_chain <= {div8_reset_chain[0], 1'b1};
    end

    assign refb_rst_n = refb_reset_chain[1];
    assign div8_rst_n = div8_reset_chain[1];

    // Watchdog
    logic run_clear_n;

    ref_watchdog watchdog (
        .refb(refb),
        .refb_rst_n(refb_rst_n),
        .div8(div8),
        .div8_rst_n(div8_rst_n),
        .ref_lost(ref_lost)
    );

    assign run_clear_n = refb_rst_n && !ref_lost;

    // ref_lost into REFB
    // seq and the hold see the loss two REFB rises late, so a reference that returns as the
    // watchdog fires meets a settled value. The asynchronous clears above act in the meantime.
    logic [1:0] ref_lost_chain;
    logic ref_lost_refb;

    always_ff @(posedge refb or negedge refb_rst_n) begin
        if (!refb_rst_n)
            ref_lost_chain <= 2'b11;
        else
            ref_lost_chain <= {ref_lost_chain[0], ref_lost};
    end

    assign ref_lost_refb = ref_lost_chain[1];

    // Injecting flag
    logic [1:0] injecting_chain;
    logic injecting_seen;

    always_ff @(posedge refb or negedge run_clear_n) begin
        if (!run_clear_n)
            injecting_chain <= '0;
        else
            injecting_chain <= {injecting_chain[0], injecting};
    end

    assign injecting_seen = injecting_chain[1];

    // Registers
    logic run, search_skip, acquire;
    logic [2:0] k;
    logic [1:0] acquire_step;
    logic band_override_en, fine_override_en;
    logic [3:0] band_override;
    logic [F-1:0] fine_override;
    logic [11:0] last_count;

    regs #(
        .F(F),
        .AUTO_START(AUTO_START)
    ) registers (
        .refb(refb),
        .refb_rst_n(refb_rst_n),
        .reg_addr(reg_addr),
        .reg_wdata(reg_wdata),
        .reg_we(reg_we),
        .reg_rdata(reg_rdata),
        .run(run),
        .search_skip(search_skip),
        .acquire(acquire),
        .k(k),
        .acquire_step(acquire_step),
        .band_override_en(band_override_en),
        .band_override(band_override),
        .fine_override_en(fine_override_en),
        .fine_override(fine_override),
        .locked(locked),
        .band_fail(band_fail),
        .ref_lost(ref_lost),
        .inj_en(inj_en),
        .band(band),
        .fine(fine),
        .last_count(last_count)
    );

    // Sequencer
    logic search, load, search_done, search_fail;
    logic accumulate;
    logic lost, lost_at_rail;

    seq sequencer (
        .refb(refb),
        .refb_rst_n(refb_rst_n),
        .run_clear_n(run_clear_n),
        .ref_lost(ref_lost_refb),
        .run(run),
        .locked(locked),
        .search_skip(search_skip),
        .search_done(search_done),
        .search_fail(search_fail),
        .lost(lost),
        .lost_at_rail(lost_at_rail),
        .search(search),
        .load(load),
        .accumulate(accumulate),
        .inj_en(inj_en),
        .band_fail(band_fail)
    );

    // Band search
    logic [F-1:0] start_fine;
    logic [3:0] search_band;
    logic [F-1:0] band_step;
    logic band_step_valid;
    logic band_down, band_up;

    band_search #(
        .F(F),
        .RESET_BAND(RESET_BAND),
        .RESET_FINE(RESET_FINE)
    ) search_unit (
        .refb(refb),
        .refb_rst_n(refb_rst_n),
        .div8(div8),
        .div8_rst_n(div8_rst_n),
        .cnt(cnt),
        .search(search),
        .load(load),
        .band_override_en(band_override_en),
        .band_override(band_override),
        .fine_override_en(fine_override_en),
        .fine_override(fine_override),
        .band_down(band_down),
        .band_up(band_up),
        .band(search_band),
        .fine(start_fine),
        .busy(),
        .done(search_done),
        .fail(search_fail),
        .last_count(last_count),
        .band_step(band_step),
        .band_step_valid(band_step_valid)
    );

    // Band output
    // The band reaches the line on REFB's fall, with the fine code, so that a band change and its
    // new fine code meet the ring together, away from the sampled edge.
    always_ff @(negedge refb or negedge refb_rst_n) begin
        if (!refb_rst_n)
            band <= RESET_BAND;
        else
            band <= search_band;
    end

    // Accumulator
    logic hold;
    logic tracking;
    logic rail;

    assign hold = ref_lost_refb || !injecting_seen;

    // The accumulator takes its preset on the edge that enters RUN, the same edge that loads the
    // overrides into band search, so the fine override goes to it directly. inj_en rises a REFB
    // cycle later (seq).
    logic [F-1:0] preset;

    assign preset = (load && fine_override_en) ? fine_override : start_fine;

    // Band change at a rail
    // The code at fine 0 of band b gives the ring the period of band b - 1 at the band step, and
    // the top code that of band b + 1 at the top code less the step. With no valid step (no band
    // search since reset, or bands that hardly overlap) and at the ends of the range, a rail
    // stays a loss of lock.
    logic fast_rail, slow_rail;
    logic can_go_down, can_go_up;
    logic counting;
    logic jump;
    logic [F-1:0] jump_code;
    logic end_rail;

    assign fast_rail = fine == '0;
    assign slow_rail = fine == '1;
    assign can_go_down = fast_rail && band_step_valid && search_band != 4'd0;
    assign can_go_up = slow_rail && band_step_valid && search_band != 4'd15;
    assign counting = accumulate && !hold;
    assign band_down = counting && can_go_down;
    assign band_up = counting && can_go_up;
    assign jump = band_down || band_up;
    assign jump_code = band_down ? band_step : ~band_step;
    assign end_rail = rail && !can_go_down && !can_go_up;

    bb_acc #(
        .F(F),
        .RESET_CODE(RESET_FINE)
    ) accumulator (
        .clk(refb),
        .rst_n(refb_rst_n),
        .enable(accumulate),
        .hold(hold),
        .acquire(acquire),
        .first_shift({acquire_step, 1'b0}),
        .early(early),
        .k(k),
        .preset(preset),
        .jump(jump),
        .jump_code(jump_code),
        .fine(fine),
        .tracking(tracking),
        .rail(rail)
    );

    // Lock detector
    lock_det #(
        .F(F)
    ) lock_detector (
        .refb(refb),
        .clear_n(run_clear_n),
        .active(accumulate && !hold),
        .early(early),
        .fine(fine),
        .rail(end_rail),
        .jump(jump),
        .k(k),
        .locked(locked),
        .lost(lost),
        .lost_at_rail(lost_at_rail)
    );

endmodule
