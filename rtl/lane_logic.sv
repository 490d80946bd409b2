// Logic of one receive lane. The gearbox divides clk_word and pairs two words into a 16-bit
// update on clk_125, where the CDR, PRBS checker, offset calibration, training, the margin scan
// and the lane side of the sequencer run. The register target, the sequencer's watchdog and the
// scan's request run on clk_ref, and every signal between the two clock trees passes a synchronizer.
module lane_logic (
    input  logic        clk_word,
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic [7:0]  dout,
    input  logic [7:0]  eout,

    output logic        cal,
    output logic [5:0]  ctle,
    output logic [1:0]  fb,
    output logic [5:0]  os,
    output logic        sgnid,
    output logic        sgnqd,
    output logic [7:0]  td,
    output logic        sgnie,
    output logic        sgnqe,
    output logic [7:0]  te,

    input  logic        scl,
    input  logic        sda_in,
    output logic        sda_oe,

    output logic        clk_125,
    output logic [15:0] word,
    output logic [15:0] pattern,
    output logic        ready,
    output logic        error
);

    // Resets
    logic rst_word_n;
    logic rst_125_n;
    logic rst_ref_n;

    reset_sync u_reset_word (.clk(clk_word), .rst_n(rst_n), .rst_sync_n(rst_word_n));
    reset_sync u_reset_125 (.clk(clk_125), .rst_n(rst_word_n), .rst_sync_n(rst_125_n));
    reset_sync u_reset_ref (.clk(clk_ref), .rst_n(rst_n), .rst_sync_n(rst_ref_n));

    // Word clock side
    logic [15:0] data;
    logic [15:0] edges;

    gearbox u_gearbox (
        .clk_word(clk_word), .rst_n(rst_word_n), .dout(dout), .eout(eout),
        .clk_125(clk_125), .data(data), .edges(edges)
    );

    // Registers seen from clk_125
    logic              manual_ref, long_ref, invert_ref, clear_ref;
    logic [2:0]        manual_ctle_ref;
    logic [1:0]        manual_fb_ref;
    logic [5:0]        manual_os_ref;
    logic [7:0]        kp_ref, ki_ref, offset_ref;
    logic              manual, long_pattern, invert, clear_toggle, clear_last;
    logic [2:0]        manual_ctle;
    logic [1:0]        manual_fb;
    logic [5:0]        manual_os;
    logic [7:0]        kp, ki;
    logic signed [7:0] phase_offset;

    bus_sync #(.WIDTH(14), .RESET_VALUE({1'b0, 1'b0, 1'b0, 3'd3, 2'd1, 6'd32})) u_control_sync (
        .clk(clk_125), .rst_n(rst_125_n),
        .in({manual_ref, long_ref, invert_ref, manual_ctle_ref, manual_fb_ref, manual_os_ref}),
        .out({manual, long_pattern, invert, manual_ctle, manual_fb, manual_os})
    );
    bus_sync #(.WIDTH(16), .RESET_VALUE({8'd32, 8'd2})) u_gain_sync (
        .clk(clk_125), .rst_n(rst_125_n), .in({kp_ref, ki_ref}), .out({kp, ki})
    );
    bus_sync #(.WIDTH(8)) u_offset_sync (
        .clk(clk_125), .rst_n(rst_125_n), .in(offset_ref), .out(phase_offset)
    );
    synchronizer u_clear_sync (.clk(clk_125), .rst_n(rst_125_n), .in(clear_ref), .out(clear_toggle));

    // Data path
    logic              cdr_enable, locked, no_signal;
    logic signed [3:0] applied_offset;
    logic signed [3:0] train_offset;
    logic [4:0]        data_code;
    logic [14:0]       cdr_phase;
    logic signed [19:0] cdr_freq;
    logic signed [1:0] cdr_vote;
    logic [4:0]        edge_code;
    logic              training;
    logic              scanning, scan_os_moved, scan_votes_off;
    logic signed [3:0] scan_offset;
    logic [5:0]        scan_os;
    logic signed [7:0] other_offset;

    // the scan's choice is registered, so the CDR's single stage still sees one mux before it
    always_ff @(posedge clk_125 or negedge rst_125_n) begin
        if (!rst_125_n) other_offset <= '0;
        else other_offset <= scanning ? 8'(scan_offset) : phase_offset;
    end

    cdr u_cdr (
        .clk(clk_125), .rst_n(rst_125_n), .enable(cdr_enable && !scan_votes_off), .data(data),
        .edges(edges), .kp(kp), .ki(ki), .offset(training ? {{4{train_offset[3]}}, train_offset} : other_offset),
        .phase(cdr_phase), .freq(cdr_freq), .applied_offset(applied_offset),
        .data_code(data_code), .edge_code(edge_code),
        .sgnid(sgnid), .sgnqd(sgnqd), .td(td), .sgnie(sgnie), .sgnqe(sgnqe), .te(te),
        .vote(cdr_vote), .locked(locked), .no_signal(no_signal)
    );

    logic        in_sync;
    logic [4:0]  mismatches;
    logic [15:0] errors;

    always_ff @(posedge clk_125 or negedge rst_125_n) begin
        if (!rst_125_n) begin
            clear_last <= 1'b0;
            word       <= '0;
        end else begin
            clear_last <= clear_toggle;
            word       <= data;
        end
    end

    prbs u_prbs (
        .clk(clk_125), .rst_n(rst_125_n), .long_pattern(long_pattern), .invert(invert),
        .clear(clear_toggle != clear_last), .data(data), .pattern(pattern),
        .in_sync(in_sync), .mismatches(mismatches), .errors(errors)
    );

    logic       cal_start, cal_busy, cal_done, cal_saturated, cal_signal, cal_low, cal_high;
    logic [5:0] cal_os;

    offset_cal u_offset_cal (
        .clk(clk_125), .rst_n(rst_125_n), .start(cal_start), .data(data), .os(cal_os),
        .busy(cal_busy), .done(cal_done), .fail_saturated(cal_saturated), .fail_signal(cal_signal),
        .reached_low(cal_low), .reached_high(cal_high)
    );

    logic       train_start, train_busy, train_done, train_fail, tie_broken;
    logic [2:0] train_ctle, train_width;
    logic [1:0] train_fb;

    train u_train (
        .clk(clk_125), .rst_n(rst_125_n), .start(train_start), .active(training), .mismatches(mismatches),
        .in_sync(in_sync), .applied_offset(applied_offset), .ctle(train_ctle), .fb(train_fb),
        .offset(train_offset), .busy(train_busy), .done(train_done), .fail(train_fail),
        .tie_broken(tie_broken), .width(train_width),
        .result_valid(), .result_ctle(), .result_fb(), .result_offset(), .result_errors()
    );

    // Sequencer
    logic [3:0] state, state_ref, cause;
    logic       cal_active, lane_alive;
    logic [2:0] ctle_hold;
    logic [1:0] fb_hold;
    logic [5:0] os_hold;

    sequencer u_sequencer (
        .clk_125(clk_125), .rst_125_n(rst_125_n), .clk_ref(clk_ref), .rst_ref_n(rst_ref_n),
        .manual(manual), .cal_busy(cal_busy), .cal_done(cal_done),
        .cal_fail_saturated(cal_saturated), .cal_fail_signal(cal_signal),
        .cal_reached_low(cal_low), .cal_reached_high(cal_high), .cal_os(cal_os),
        .cdr_locked(locked), .cdr_no_signal(no_signal), .prbs_in_sync(in_sync),
        .train_busy(train_busy), .train_done(train_done), .train_fail(train_fail),
        .train_ctle(train_ctle), .train_fb(train_fb), .state(state), .cal_start(cal_start),
        .train_start(train_start), .cal_active(cal_active), .training(training),
        .cdr_enable(cdr_enable), .ctle_hold(ctle_hold), .fb_hold(fb_hold), .os_hold(os_hold),
        .lane_alive(lane_alive), .ready(ready), .error(error), .cause(cause), .state_ref(state_ref)
    );

    // Margin scan
    localparam logic [3:0] READY_STATE = 4'd7, MANUAL_STATE = 4'd9;

    logic       written, scan_start, scan_busy, scan_done, scan_clipped;
    logic [2:0] scan_cause;
    logic [5:0] scan_trim;
    logic [4:0] map_pointer;
    logic [7:0] map_byte;
    logic [5:0] os_code;

    margin_scan u_margin_scan (
        .clk_125(clk_125), .rst_125_n(rst_125_n), .clk_ref(clk_ref), .rst_ref_n(rst_ref_n),
        .allowed(state == READY_STATE || state == MANUAL_STATE), .os_code(os_code),
        .applied_offset(applied_offset), .in_sync(in_sync), .mismatches(mismatches),
        .scanning(scanning), .offset(scan_offset), .os_moved(scan_os_moved), .os(scan_os),
        .votes_off(scan_votes_off), .written(written), .start(scan_start), .lane_alive(lane_alive),
        .map_pointer(map_pointer), .busy(scan_busy), .done(scan_done), .clipped(scan_clipped),
        .cause(scan_cause), .trim(scan_trim), .map_byte(map_byte)
    );

    // Analog controls
    logic [2:0] ctle_code;
    logic [1:0] fb_code;

    always_ff @(posedge clk_125 or negedge rst_125_n) begin
        if (!rst_125_n) begin
            ctle_code <= 3'd3;
            fb_code   <= 2'd1;
            os_code   <= 6'd32;
            cal       <= 1'b0;
        end else begin
            cal <= cal_active;
            if (manual) begin
                ctle_code <= manual_ctle;
                fb_code   <= manual_fb;
                os_code   <= scan_os_moved ? scan_os : manual_os;
            end else begin
                ctle_code <= training ? train_ctle : ctle_hold;
                fb_code   <= training ? train_fb : fb_hold;
                if (scan_os_moved) os_code <= scan_os;
                else os_code <= cal_active ? cal_os : os_hold;
            end
        end
    end

    // Code k turns on the lowest 6 - k legs
    always_comb begin
        for (int k = 0; k < 6; k++) ctle[k] = (3'(k) < 3'd6 - ctle_code);
    end
    assign fb = fb_code;
    assign os = os_code;

    // Status seen from clk_ref
    logic [25:0] status_ref;
    logic [15:0] errors_ref;

    bus_sync #(.WIDTH(26), .RESET_VALUE({3'd0, 4'd0, 5'd0, 3'd3, 2'd1, 6'd32, 3'd4})) u_lane_sync (
        .clk(clk_ref), .rst_n(rst_ref_n),
        .in({locked, in_sync, tie_broken, applied_offset, data_code, ctle_code, fb_code, os_code,
             train_width}),
        .out(status_ref)
    );
    bus_sync #(.WIDTH(16)) u_errors_sync (
        .clk(clk_ref), .rst_n(rst_ref_n), .in(errors), .out(errors_ref)
    );

    regs u_regs (
        .clk(clk_ref), .rst_n(rst_ref_n), .scl(scl), .sda_in(sda_in), .sda_oe(sda_oe),
        .manual(manual_ref), .long_pattern(long_ref), .invert(invert_ref),
        .manual_ctle(manual_ctle_ref), .manual_fb(manual_fb_ref), .manual_os(manual_os_ref),
        .kp(kp_ref), .ki(ki_ref), .phase_offset(offset_ref), .clear_toggle(clear_ref),
        .written(written), .scan_start(scan_start), .map_pointer(map_pointer),
        .ready(ready), .error(error), .lane_alive(lane_alive), .tie_broken(status_ref[23]),
        .locked(status_ref[25]), .in_sync(status_ref[24]), .cause(cause), .state(state_ref),
        .errors(errors_ref), .applied_offset(status_ref[22:19]), .data_code(status_ref[18:14]),
        .ctle(status_ref[13:11]), .fb(status_ref[10:9]), .os(status_ref[8:3]),
        .train_width(status_ref[2:0]), .scan_busy(scan_busy), .scan_done(scan_done),
        .scan_clipped(scan_clipped), .scan_cause(scan_cause), .scan_trim(scan_trim), .map_byte(map_byte)
    );

endmodule
