// Equalizer training. For every CTLE and feedback pair we move the data clock to +4 and then -4
// codes from the recovered centre and add up the checker errors at both offsets, counting each
// update spent out of sync as 16 errors. Pairs within twice the fewest errors plus TIE_MARGIN count
// as tied, because near the eye edge the counts scatter with the loop's dither, and the tied pairs are
// measured again one code wider until one is left or the offset reaches 7 codes. At 7 codes the tied
// pair with the fewest errors wins, and only among equal counts the lowest CTLE code (then the lowest
// feedback code). tie_broken is raised when more than one pair was still within the margin at 7
// codes. Only when no pair stays under FAIL_ERRORS does it fail. A pair's total t is tied when
// t <= 2 best + TIE_MARGIN, which is ceil((t - TIE_MARGIN) / 2) <= best, so we keep that halved figure
// of each pair and the running best, and the tied set comes out exactly as with the whole totals.
module train #(
    parameter int SETTLE      = 64,
    parameter int FLIP_SETTLE = 8,
    parameter int WINDOW      = 128,
    parameter int FAIL_ERRORS = 64,
    parameter int TIE_MARGIN  = 16,
    parameter int START_WIDTH = 4,
    parameter int MAX_WIDTH   = 7
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              start,
    input  logic              active,
    input  logic [4:0]        mismatches,
    input  logic              in_sync,
    input  logic signed [3:0] applied_offset,
    output logic [2:0]        ctle,
    output logic [1:0]        fb,
    output logic signed [3:0] offset,
    output logic              busy,
    output logic              done,
    output logic              fail,
    output logic              tie_broken,
    output logic [2:0]        width,
    output logic              result_valid,
    output logic [2:0]        result_ctle,
    output logic [1:0]        result_fb,
    output logic signed [3:0] result_offset,
    output logic [$clog2(2 * 16 * WINDOW + 1)-1:0] result_errors
);

    localparam int PAIRS = 28;
    localparam int TIMER_BITS = $clog2(SETTLE + WINDOW + 1);
    localparam int TOTAL_BITS = $clog2(2 * 16 * WINDOW + 1);
    localparam int HALF_BITS = $clog2(16 * WINDOW - TIE_MARGIN / 2 + 1);

    typedef enum logic [3:0] {
        IDLE, APPLY, MOVE, SETTLING, COUNTING, EVALUATE, NEXT, GROUP, GROUP_SETTLE, PASS_END, FINISH
    } state_t;

    state_t                  state;
    logic [4:0]              pair;
    logic [PAIRS-1:0]        candidates;
    logic [PAIRS-1:0]        tied;
    logic [TOTAL_BITS-1:0]   best;
    logic [4:0]              best_pair;
    logic                    first_in_pass;
    logic                    any_pass;
    logic                    minus_side;
    logic                    changed_codes;
    logic [TIMER_BITS-1:0]   timer;
    logic [TOTAL_BITS-1:0]   count;
    logic [TOTAL_BITS-1:0]   plus_errors;
    logic [4:0]              tied_now;
    logic [4:0]              tied_count;
    logic [TOTAL_BITS-1:0]   count_next;
    logic [TOTAL_BITS-1:0]   total;
    logic [HALF_BITS-1:0]    half;
    logic [HALF_BITS-1:0]    halves [PAIRS];
    logic [PAIRS-1:0]        near;

    always_comb begin
        count_next = count + (in_sync ? TOTAL_BITS'(mismatches) : TOTAL_BITS'(16));
        total      = plus_errors + count;
        half       = (total > TOTAL_BITS'(TIE_MARGIN)) ? HALF_BITS'((total - TOTAL_BITS'(TIE_MARGIN - 1)) >> 1) : '0;
    end

    // apart from the counts, so that a simulator re-evaluates the pairs only when they change
    always_comb begin
        for (int index = 0; index < PAIRS; index++)
            near[index] = candidates[index] && (TOTAL_BITS'(halves[index]) <= best);
    end

    ones_count #(.WIDTH(PAIRS)) u_tied (.bits(tied), .count(tied_now));

    assign busy = (state != IDLE);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state         <= IDLE;
            pair          <= '0;
            candidates    <= '0;
            tied          <= '0;
            best          <= '0;
            best_pair     <= '0;
            first_in_pass <= 1'b0;
            any_pass      <= 1'b0;
            minus_side    <= 1'b0;
            changed_codes <= 1'b0;
            timer         <= '0;
            count         <= '0;
            plus_errors   <= '0;
            tied_count    <= '0;
            for (int index = 0; index < PAIRS; index++) halves[index] <= '0;
            ctle          <= 3'd3;
            fb            <= 2'd1;
            offset        <= '0;
            done          <= 1'b0;
            fail          <= 1'b0;
            tie_broken    <= 1'b0;
            width         <= 3'(START_WIDTH);
            result_valid  <= 1'b0;
            result_ctle   <= '0;
            result_fb     <= '0;
            result_offset <= '0;
            result_errors <= '0;
        end else begin
            done         <= 1'b0;
            result_valid <= 1'b0;

            // the tied set changes only in GROUP, two cycles before PASS_END reads its size
            tied_count <= tied_now;

            // The sequencer can leave TRAIN at any point (manual mode, a watchdog error), and the
            // CDR then stops taking our offset. We drop back to idle at once so that nothing waits
            // for an offset that will never arrive.
            if (!active) begin
                state  <= IDLE;
                offset <= '0;
            end else case (state)
                IDLE: if (start) begin
                    state         <= APPLY;
                    pair          <= '0;
                    candidates    <= '1;
                    tied          <= '0;
                    first_in_pass <= 1'b1;
                    any_pass      <= 1'b0;
                    fail          <= 1'b0;
                    tie_broken    <= 1'b0;
                    width         <= 3'(START_WIDTH);
                end

                APPLY: begin
                    ctle          <= pair[4:2];
                    fb            <= pair[1:0];
                    offset        <= $signed({1'b0, width});
                    minus_side    <= 1'b0;
                    changed_codes <= 1'b1;
                    state         <= MOVE;
                end

                MOVE: if (applied_offset == offset) begin
                    timer <= '0;
                    state <= SETTLING;
                end

                SETTLING: begin
                    count <= '0;
                    timer <= timer + 1'b1;
                    if (timer == TIMER_BITS'((changed_codes ? SETTLE : FLIP_SETTLE) - 1)) begin
                        timer <= '0;
                        state <= COUNTING;
                    end
                end

                // errors at one offset
                COUNTING: begin
                    count <= count_next;
                    timer <= timer + 1'b1;
                    if (timer == TIMER_BITS'(WINDOW - 1)) begin
                        result_valid  <= 1'b1;
                        result_ctle   <= ctle;
                        result_fb     <= fb;
                        result_offset <= offset;
                        result_errors <= count_next;
                        if (!minus_side) begin
                            plus_errors   <= count_next;
                            offset        <= -$signed({1'b0, width});
                            minus_side    <= 1'b1;
                            changed_codes <= 1'b0;
                            state         <= MOVE;
                        end else begin
                            count <= count_next;
                            state <= EVALUATE;
                        end
                    end
                end

                EVALUATE: begin
                    halves[pair] <= half;
                    // pairs come in code order, so a strict compare keeps the lowest of equal counts
                    if (first_in_pass || total < best) begin
                        best      <= total;
                        best_pair <= pair;
                    end
                    first_in_pass <= 1'b0;
                    if (width == 3'(START_WIDTH) && total < TOTAL_BITS'(FAIL_ERRORS)) any_pass <= 1'b1;
                    state <= NEXT;
                end

                NEXT: begin
                    if (pair == 5'(PAIRS - 1)) begin
                        state <= GROUP;
                    end else begin
                        pair <= pair + 1'b1;
                        if (candidates[pair + 1'b1]) state <= APPLY;
                    end
                end

                GROUP: begin
                    tied  <= near;
                    state <= GROUP_SETTLE;
                end

                GROUP_SETTLE: state <= PASS_END;

                PASS_END: begin
                    pair <= '0;
                    if (!any_pass) begin
                        fail  <= 1'b1;
                        state <= FINISH;
                    end else if (tied_count == 5'd1 || width == 3'(MAX_WIDTH)) begin
                        // a lone tied pair is always the one with the fewest errors
                        tie_broken <= (tied_count != 5'd1);
                        ctle       <= best_pair[4:2];
                        fb         <= best_pair[1:0];
                        state      <= FINISH;
                    end else begin
                        width         <= width + 1'b1;
                        candidates    <= tied;
                        first_in_pass <= 1'b1;
                        if (tied[0]) state <= APPLY;
                        else state <= NEXT;
                    end
                end

                FINISH: begin
                    offset <= '0;
                    if (applied_offset == 4'sd0 && offset == 4'sd0) begin
                        done  <= 1'b1;
                        state <= IDLE;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
