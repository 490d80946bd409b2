// PRBS7 and PRBS15 generator and self-synchronising checker, 16 bits an update with bit 0
// earliest. The checker predicts every bit from the received bits 7 and 6 (15 and 14) before it,
// which an all-zeros input also satisfies, so it drops sync on a run longer than the pattern holds
// and on a window with too few transitions or too many mismatches.
module prbs #(
    parameter int SYNC_UPDATES    = 4,
    parameter int WINDOW          = 16,
    parameter int MIN_TRANSITIONS = 64,
    parameter int MAX_MISMATCHES  = 64
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        long_pattern,
    input  logic        invert,
    input  logic        clear,
    input  logic [15:0] data,
    output logic [15:0] pattern,
    output logic        in_sync,
    output logic [4:0]  mismatches,
    output logic [15:0] errors
);

    localparam int WINDOW_BITS = $clog2(WINDOW);
    localparam int COUNT_BITS = $clog2(16 * WINDOW + 1);

    // Generator
    logic [14:0] generator_state;
    logic [30:0] generated;
    logic        generator_stuck;

    always_comb begin
        generated = {16'd0, generator_state};
        for (int j = 0; j < 16; j++) begin
            if (long_pattern) generated[15+j] = generated[j] ^ generated[j+1];
            else generated[15+j] = generated[8+j] ^ generated[9+j];
        end
        generator_stuck = long_pattern ? (generator_state == '0) : (generator_state[14:8] == '0);
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            generator_state <= '1;
            pattern         <= '0;
        end else begin
            generator_state <= generator_stuck ? '1 : generated[30:16];
            pattern         <= generated[30:15] ^ {16{invert}};
        end
    end

    // Checker
    logic [14:0] history;
    logic [30:0] received;
    logic [15:0] wrong;
    logic [4:0]  wrong_count;
    logic [15:0] changes;
    logic        long_run;
    logic [4:0]  transitions;

    always_comb begin
        received = {data ^ {16{invert}}, history};
        long_run = 1'b0;
        for (int j = 0; j < 16; j++) begin
            if (long_pattern) begin
                wrong[j] = received[15+j] ^ received[j] ^ received[j+1];
                if (received[j +: 16] == '0 || received[j +: 16] == '1) long_run = 1'b1;
            end else begin
                wrong[j] = received[15+j] ^ received[8+j] ^ received[9+j];
                if (received[8+j +: 8] == '0 || received[8+j +: 8] == '1) long_run = 1'b1;
            end
            changes[j] = received[15+j] ^ received[14+j];
        end
    end

    ones_count u_wrong (.bits(wrong), .count(wrong_count));
    ones_count u_changes (.bits(changes), .count(transitions));

    logic [$clog2(SYNC_UPDATES+1)-1:0] good_updates;
    logic [WINDOW_BITS-1:0] window_count;
    logic [COUNT_BITS-1:0]  window_transitions;
    logic [COUNT_BITS-1:0]  window_mismatches;
    logic [COUNT_BITS-1:0]  transitions_next;
    logic [COUNT_BITS-1:0]  mismatches_next;
    logic [16:0]            errors_next;

    assign transitions_next = window_transitions + COUNT_BITS'(transitions);
    assign mismatches_next  = window_mismatches + COUNT_BITS'(wrong_count);
    assign errors_next      = {1'b0, errors} + 17'(mismatches);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            history            <= '0;
            in_sync            <= 1'b0;
            good_updates       <= '0;
            window_count       <= '0;
            window_transitions <= '0;
            window_mismatches  <= '0;
            errors             <= '0;
            mismatches         <= '0;
        end else begin
            history    <= received[30:16];
            mismatches <= wrong_count;

            if (!in_sync) begin
                window_count       <= '0;
                window_transitions <= '0;
                window_mismatches  <= '0;
                if (wrong_count != '0 || long_run) begin
                    good_updates <= '0;
                end else if (good_updates == ($clog2(SYNC_UPDATES+1))'(SYNC_UPDATES - 1)) begin
                    good_updates <= '0;
                    in_sync      <= 1'b1;
                end else begin
                    good_updates <= good_updates + 1'b1;
                end
            end else begin
                window_count       <= window_count + 1'b1;
                window_transitions <= transitions_next;
                window_mismatches  <= mismatches_next;
                if (window_count == WINDOW_BITS'(WINDOW - 1)) begin
                    window_transitions <= '0;
                    window_mismatches  <= '0;
                    if (transitions_next < COUNT_BITS'(MIN_TRANSITIONS)
                        || mismatches_next > COUNT_BITS'(MAX_MISMATCHES))
                        in_sync <= 1'b0;
                end
                if (long_run) in_sync <= 1'b0;
            end

            if (clear) errors <= '0;
            else if (in_sync) errors <= errors_next[16] ? 16'hFFFF : errors_next[15:0];
        end
    end

endmodule
