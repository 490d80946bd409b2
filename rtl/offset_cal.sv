// Offset trim search. With cal asserted the slicers see only the chain's own offset, so we step
// the offset code from 0 to 63, let each code settle, and count the ones of both data slicers over
// a window. The result is the code on either side of the first 50 % crossing that lies nearer to
// half, and the sweep is refused when it never crosses, crosses at code 0, or never runs from
// below 10 % to above 90 % (a live signal at the input).
module offset_cal #(
    parameter int SETTLE = 4,
    parameter int WINDOW = 32
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [15:0] data,
    output logic [5:0]  os,
    output logic        busy,
    output logic        done,
    output logic        fail_saturated,
    output logic        fail_signal,
    output logic        reached_low,
    output logic        reached_high
);

    localparam int TOTAL = 16 * WINDOW;
    localparam int COUNT_BITS = $clog2(TOTAL + 1);
    localparam logic [COUNT_BITS-1:0] HALF = COUNT_BITS'(TOTAL / 2);
    localparam logic [COUNT_BITS-1:0] LOW = COUNT_BITS'(TOTAL / 10);
    localparam logic [COUNT_BITS-1:0] HIGH = COUNT_BITS'(TOTAL - TOTAL / 10);
    localparam int TIMER_BITS = $clog2(SETTLE + WINDOW + 1);

    typedef enum logic [1:0] {IDLE, SETTLING, COUNTING} state_t;

    state_t                  state;
    logic [5:0]              code;
    logic [TIMER_BITS-1:0]   timer;
    logic [COUNT_BITS-1:0]   ones;
    logic [COUNT_BITS-1:0]   previous_ones;
    logic                    crossed;
    logic [5:0]              pick;
    logic [4:0]              ones_now;
    logic [COUNT_BITS-1:0]   ones_next;

    ones_count u_ones (.bits(data), .count(ones_now));

    assign ones_next = ones + COUNT_BITS'(ones_now);

    assign busy = (state != IDLE);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state          <= IDLE;
            code           <= '0;
            timer          <= '0;
            ones           <= '0;
            previous_ones  <= '0;
            crossed        <= 1'b0;
            pick           <= 6'd32;
            os             <= 6'd32;
            done           <= 1'b0;
            fail_saturated <= 1'b0;
            fail_signal    <= 1'b0;
            reached_low    <= 1'b0;
            reached_high   <= 1'b0;
        end else begin
            done <= 1'b0;
            case (state)
                IDLE: if (start) begin
                    state          <= SETTLING;
                    code           <= '0;
                    os             <= '0;
                    timer          <= '0;
                    crossed        <= 1'b0;
                    fail_saturated <= 1'b0;
                    fail_signal    <= 1'b0;
                    reached_low    <= 1'b0;
                    reached_high   <= 1'b0;
                end

                SETTLING: begin
                    ones <= '0;
                    if (timer == TIMER_BITS'(SETTLE - 1)) begin
                        state <= COUNTING;
                        timer <= '0;
                    end else begin
                        timer <= timer + 1'b1;
                    end
                end

                COUNTING: begin
                    ones  <= ones_next;
                    timer <= timer + 1'b1;
                    if (timer == TIMER_BITS'(WINDOW - 1)) begin
                        timer         <= '0;
                        previous_ones <= ones_next;
                        if (ones_next < LOW) reached_low <= 1'b1;
                        if (ones_next > HIGH) reached_high <= 1'b1;

                        // first crossing picks the nearer of the two codes
                        if (!crossed && ones_next >= HALF) begin
                            crossed <= 1'b1;
                            if (code == 6'd0) begin
                                pick           <= 6'd0;
                                fail_saturated <= 1'b1;
                            end else if (ones_next - HALF <= HALF - previous_ones) begin
                                pick <= code;
                            end else begin
                                pick <= code - 1'b1;
                            end
                        end

                        if (code == 6'd63) begin
                            state <= IDLE;
                            done  <= 1'b1;
                            if (crossed) begin
                                os <= pick;
                            end else if (ones_next >= HALF) begin
                                os <= (ones_next - HALF <= HALF - previous_ones) ? code : code - 1'b1;
                            end else begin
                                os             <= 6'd63;
                                fail_saturated <= 1'b1;
                            end
                            if (!((reached_low || ones_next < LOW) && (reached_high || ones_next > HIGH)))
                                fail_signal <= 1'b1;
                        end else begin
                            code  <= code + 1'b1;
                            os    <= code + 1'b1;
                            state <= SETTLING;
                        end
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
