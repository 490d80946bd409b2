// Built-in margin scan. Each point of the map moves the data clock to its column's phase offset
// through the CDR's offset ramp and the offset code to its row's code around the trimmed code, and
// passes when the checker counts a clean burst. The CDR votes are ignored from the moment a point is
// applied until its data have left the pipeline, because a moved offset code shifts the edge
// slicers too and a data clock near the eye's edge spoils the votes, and the loop relocks before the
// next point. The clk_ref side holds the request, ends a scan whose lane clock stops or that runs
// too long, and reads the map out one byte at a time.
module margin_scan #(
    // rows OS_STEP codes apart, +-28 codes or about +-60 mV at the pins, most of the DAC's span
    parameter int ROWS    = 15,
    parameter int OS_STEP = 4,
    // updates from a code change at the pins to the first mismatch count of data taken with it
    // (4 in the logic bench), one more for the checker's 7-bit history and one spare
    parameter int ARRIVAL = 6,
    // 1024 bits, so a clean burst marks a BER below about 1e-3
    parameter int BURST   = 64,
    // 16 votes of a quarter code reach 4 codes back, and the checker resyncs within 5 updates
    parameter int RELOCK  = 16,
    // clk_ref cycles, about twice the 8400 that a whole scan takes
    parameter int TIMEOUT = 16384
) (
    input  logic              clk_125,
    input  logic              rst_125_n,
    input  logic              clk_ref,
    input  logic              rst_ref_n,

    // clk_125 side
    input  logic              allowed,
    input  logic [5:0]        os_code,
    input  logic signed [3:0] applied_offset,
    input  logic              in_sync,
    input  logic [4:0]        mismatches,
    output logic              scanning,
    output logic signed [3:0] offset,
    output logic              os_moved,
    output logic [5:0]        os,
    output logic              votes_off,

    // clk_ref side
    input  logic              written,
    input  logic              start,
    input  logic              lane_alive,
    input  logic [4:0]        map_pointer,
    output logic              busy,
    output logic              done,
    output logic              clipped,
    output logic [2:0]        cause,
    output logic [5:0]        trim,
    output logic [7:0]        map_byte
);

    localparam int COLUMNS = 16;
    localparam int CENTRE = ROWS / 2;
    localparam int POINTS = COLUMNS * ROWS;
    localparam int BYTES = (POINTS + 7) / 8;
    localparam int WAIT = (RELOCK > ARRIVAL) ? RELOCK : ARRIVAL;
    localparam int TIMER_BITS = $clog2(((BURST > WAIT) ? BURST : WAIT) + 1);
    localparam int WATCH_BITS = $clog2(TIMEOUT + 1);

    localparam logic [2:0] CAUSE_NONE = 3'd0, CAUSE_NO_CLOCK = 3'd1, CAUSE_ABORTED = 3'd2,
                           CAUSE_NOT_READY = 3'd3, CAUSE_TIMEOUT = 3'd4;

    typedef enum logic [3:0] {
        IDLE, APPLY, RAMP, ARRIVE, COUNT, BACK, RESTORE, RELOCKING, NEXT, FINISH
    } state_t;

    // Request from clk_ref
    logic request;
    logic request_125;

    synchronizer u_request_sync (.clk(clk_125), .rst_n(rst_125_n), .in(request), .out(request_125));

    // Scan engine
    state_t                  state;
    logic                    ack;
    logic                    busy_125;
    logic                    done_125;
    logic                    ending;
    logic                    clipped_125;
    logic [2:0]              cause_125;
    logic [5:0]              trim_125;
    logic [3:0]              column;
    logic [3:0]              row;
    logic [TIMER_BITS-1:0]   timer;
    logic                    clean;
    logic                    clean_now;
    logic [8*BYTES-1:0]      map;
    logic signed [7:0]       target;
    logic                    last_row;

    always_comb begin
        target    = $signed({2'b00, trim_125}) + 8'(OS_STEP * ($signed({1'b0, row}) - CENTRE));
        last_row  = (row == 4'(ROWS - 1));
        clean_now = clean && in_sync && (mismatches == '0);
    end

    always_ff @(posedge clk_125 or negedge rst_125_n) begin
        if (!rst_125_n) begin
            state       <= IDLE;
            ack         <= 1'b0;
            busy_125    <= 1'b0;
            done_125    <= 1'b0;
            ending      <= 1'b0;
            clipped_125 <= 1'b0;
            cause_125   <= CAUSE_NONE;
            trim_125    <= 6'd32;
            column      <= '0;
            row         <= '0;
            timer       <= '0;
            clean       <= 1'b0;
            map         <= '0;
            scanning    <= 1'b0;
            offset      <= '0;
            os_moved    <= 1'b0;
            os          <= 6'd32;
            votes_off   <= 1'b0;
        end else if (busy_125 && !ending && (!request_125 || !allowed)) begin
            // abort: the trimmed code at once, then the way back of a point
            ending    <= 1'b1;
            cause_125 <= allowed ? CAUSE_ABORTED : CAUSE_NOT_READY;
            os_moved  <= 1'b0;
            offset    <= '0;
            state     <= BACK;
        end else begin
            case (state)
                IDLE: begin
                    if (request_125 && !ack) begin
                        ack      <= 1'b1;
                        done_125 <= 1'b0;
                        if (allowed) begin
                            busy_125    <= 1'b1;
                            ending      <= 1'b0;
                            clipped_125 <= 1'b0;
                            cause_125   <= CAUSE_NONE;
                            trim_125    <= os_code;
                            column      <= '0;
                            row         <= '0;
                            scanning    <= 1'b1;
                            state       <= APPLY;
                        end else begin
                            done_125  <= 1'b1;
                            cause_125 <= CAUSE_NOT_READY;
                        end
                    end else if (!request_125) begin
                        ack <= 1'b0;
                    end
                end

                // the column's offset is column - 8
                APPLY: begin
                    timer <= '0;
                    if (target < 0 || target > 63) begin
                        map[POINTS-1:0] <= {1'b0, map[POINTS-1:1]};
                        clipped_125     <= 1'b1;
                        state           <= NEXT;
                    end else begin
                        offset    <= {!column[3], column[2:0]};
                        os        <= target[5:0];
                        os_moved  <= (row != 4'(CENTRE));
                        votes_off <= 1'b1;
                        state     <= RAMP;
                    end
                end

                RAMP: if (applied_offset == offset) state <= ARRIVE;

                // errors count only once the ramp and the code have arrived
                ARRIVE: begin
                    clean <= 1'b1;
                    timer <= timer + 1'b1;
                    if (timer == TIMER_BITS'(ARRIVAL - 1)) begin
                        timer <= '0;
                        state <= COUNT;
                    end
                end

                COUNT: begin
                    clean <= clean_now;
                    timer <= timer + 1'b1;
                    if (timer == TIMER_BITS'(BURST - 1)) begin
                        map[POINTS-1:0] <= {clean_now, map[POINTS-1:1]};
                        os_moved        <= 1'b0;
                        offset          <= '0;
                        state           <= BACK;
                    end
                end

                BACK: if (applied_offset == 4'sd0) begin
                    timer <= '0;
                    state <= RESTORE;
                end

                // the point's data are still on their way to the CDR
                RESTORE: begin
                    timer <= timer + 1'b1;
                    if (timer == TIMER_BITS'(ARRIVAL - 1)) begin
                        timer     <= '0;
                        votes_off <= 1'b0;
                        if (ending) state <= FINISH;
                        else state <= RELOCKING;
                    end
                end

                RELOCKING: begin
                    timer <= timer + 1'b1;
                    if (timer == TIMER_BITS'(RELOCK - 1)) state <= NEXT;
                end

                NEXT: begin
                    row <= last_row ? 4'd0 : row + 1'b1;
                    if (last_row) column <= column + 1'b1;
                    if (last_row && column == 4'(COLUMNS - 1)) state <= FINISH;
                    else state <= APPLY;
                end

                FINISH: begin
                    scanning <= 1'b0;
                    busy_125 <= 1'b0;
                    done_125 <= 1'b1;
                    ending   <= 1'b0;
                    state    <= IDLE;
                end

                default: state <= IDLE;
            endcase
        end
    end

    // Map readout
    logic [4:0] pointer_125;
    logic [7:0] map_byte_125;

    bus_sync #(.WIDTH(5)) u_pointer_sync (
        .clk(clk_125), .rst_n(rst_125_n), .in(map_pointer), .out(pointer_125)
    );

    always_ff @(posedge clk_125 or negedge rst_125_n) begin
        if (!rst_125_n) map_byte_125 <= '0;
        else map_byte_125 <= (pointer_125 < 5'(BYTES)) ? map[8*pointer_125 +: 8] : 8'd0;
    end

    // Status seen from clk_ref
    logic        ack_ref;
    logic        done_ref;
    logic [2:0]  cause_lane;
    logic        clipped_ref;
    logic [2:0]  cause_ref;
    logic [WATCH_BITS-1:0] watch;

    bus_sync #(.WIDTH(20), .RESET_VALUE({1'b0, 1'b0, 1'b0, 3'd0, 6'd32, 8'd0})) u_status_sync (
        .clk(clk_ref), .rst_n(rst_ref_n),
        .in({ack, done_125, clipped_125, cause_125, trim_125, map_byte_125}),
        .out({ack_ref, done_ref, clipped_ref, cause_lane, trim, map_byte})
    );

    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            request   <= 1'b0;
            cause_ref <= CAUSE_NONE;
            watch     <= '0;
        end else if (written && request) begin
            request <= 1'b0;
        end else if (written && start) begin
            if (!lane_alive) begin
                cause_ref <= CAUSE_NO_CLOCK;
            end else if (!ack_ref) begin
                request   <= 1'b1;
                cause_ref <= CAUSE_NONE;
                watch     <= '0;
            end
        end else if (request) begin
            watch <= watch + 1'b1;
            if (ack_ref && done_ref) begin
                request <= 1'b0;
            end else if (!lane_alive) begin
                request   <= 1'b0;
                cause_ref <= CAUSE_NO_CLOCK;
            end else if (watch == WATCH_BITS'(TIMEOUT)) begin
                request   <= 1'b0;
                cause_ref <= CAUSE_TIMEOUT;
            end
        end
    end

    assign busy    = request || (ack_ref && !done_ref && cause_ref == CAUSE_NONE);
    assign done    = !busy && (done_ref || cause_ref != CAUSE_NONE);
    assign clipped = clipped_ref;
    assign cause   = (cause_ref != CAUSE_NONE) ? cause_ref : cause_lane;

endmodule
