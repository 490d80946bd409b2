// Bring-up sequencer. The state machine runs on clk_125 and walks through offset calibration, CDR
// acquisition, PRBS sync, training, a second calibration at the trained codes and a second
// acquisition. A watchdog on clk_ref times every wait, watches the lane clock and holds the
// error and its cause, so a lane whose clock has stopped still ends in a readable error state.
module sequencer #(
    parameter int BIAS_SETTLE     = 200,
    parameter int BIAS_TIMEOUT    = 2048,
    parameter int CAL_TIMEOUT     = 2048,
    parameter int ACQUIRE_TIMEOUT = 4096,
    parameter int SYNC_TIMEOUT    = 1024,
    parameter int TRAIN_TIMEOUT   = 32768,
    parameter int ALIVE_LIMIT     = 15,
    parameter int SYNC_STEP       = 512
) (
    input  logic       clk_125,
    input  logic       rst_125_n,
    input  logic       clk_ref,
    input  logic       rst_ref_n,

    // clk_125 side
    input  logic       manual,
    input  logic       cal_busy,
    input  logic       cal_done,
    input  logic       cal_fail_saturated,
    input  logic       cal_fail_signal,
    input  logic       cal_reached_low,
    input  logic       cal_reached_high,
    input  logic [5:0] cal_os,
    input  logic       cdr_locked,
    input  logic       cdr_no_signal,
    input  logic       prbs_in_sync,
    input  logic       train_busy,
    input  logic       train_done,
    input  logic       train_fail,
    input  logic [2:0] train_ctle,
    input  logic [1:0] train_fb,
    output logic [3:0] state,
    output logic       cal_start,
    output logic       train_start,
    output logic       cal_active,
    output logic       training,
    output logic       cdr_enable,
    output logic [2:0] ctle_hold,
    output logic [1:0] fb_hold,
    output logic [5:0] os_hold,

    // clk_ref side
    output logic       lane_alive,
    output logic       ready,
    output logic       error,
    output logic [3:0] cause,
    output logic [3:0] state_ref
);

    localparam logic [3:0] BIAS = 4'd0, CAL = 4'd1, ACQUIRE = 4'd2, SYNC = 4'd3, TRAIN = 4'd4,
                           RECAL = 4'd5, REACQUIRE = 4'd6, READY = 4'd7, ERROR = 4'd8,
                           MANUAL = 4'd9;

    localparam logic [3:0] CAUSE_NONE = 4'd0, CAUSE_NO_CLOCK = 4'd1, CAUSE_CAL_TIMEOUT = 4'd2,
                           CAUSE_OFFSET_RANGE = 4'd3, CAUSE_CAL_SIGNAL = 4'd4,
                           CAUSE_NO_SIGNAL = 4'd5, CAUSE_NO_LOCK = 4'd6, CAUSE_NO_SYNC = 4'd7,
                           CAUSE_TRAIN_TIMEOUT = 4'd8, CAUSE_TRAIN_FAIL = 4'd9,
                           CAUSE_BIAS_TIMEOUT = 4'd10;

    logic       go;
    logic       go_ref;
    logic       abort;
    logic       error_ref;
    logic [3:0] cause_125;
    logic [2:0] heartbeat;
    logic       cal_failed;
    logic [3:0] cal_cause;
    logic [2:0] ctle_good;
    logic [2:0] ctle_try;
    logic [9:0] sync_wait;

    synchronizer u_go_sync (.clk(clk_125), .rst_n(rst_125_n), .in(go_ref), .out(go));
    synchronizer u_abort_sync (.clk(clk_125), .rst_n(rst_125_n), .in(error_ref), .out(abort));

    assign cal_failed = cal_fail_saturated || cal_fail_signal;
    assign cal_cause  = (cal_reached_low || cal_reached_high) ? CAUSE_OFFSET_RANGE : CAUSE_CAL_SIGNAL;
    assign cal_active = (state == CAL) || (state == RECAL);
    assign ctle_hold  = (state == SYNC) ? ctle_try : ctle_good;
    assign training   = (state == TRAIN);
    assign cdr_enable = (state == ACQUIRE) || (state == SYNC) || (state == TRAIN)
                     || (state == REACQUIRE) || (state == READY) || (state == MANUAL);

    // Lane state machine
    always_ff @(posedge clk_125 or negedge rst_125_n) begin
        if (!rst_125_n) begin
            state       <= BIAS;
            cause_125   <= CAUSE_NONE;
            cal_start   <= 1'b0;
            train_start <= 1'b0;
            ctle_good   <= 3'd3;
            ctle_try    <= 3'd3;
            sync_wait   <= '0;
            fb_hold     <= 2'd1;
            os_hold     <= 6'd32;
            heartbeat   <= '0;
        end else begin
            cal_start   <= 1'b0;
            train_start <= 1'b0;
            heartbeat   <= heartbeat + 1'b1;

            if (manual && state != MANUAL) begin
                state <= MANUAL;
            end else if (abort && state != ERROR && state != MANUAL) begin
                state <= ERROR;
            end else begin
                case (state)
                    BIAS: if (go && !cal_busy && !train_busy) begin
                        state     <= CAL;
                        cause_125 <= CAUSE_NONE;
                        cal_start <= 1'b1;
                    end

                    CAL, RECAL: if (cal_done) begin
                        if (cal_failed) begin
                            state     <= ERROR;
                            cause_125 <= cal_cause;
                        end else begin
                            os_hold <= cal_os;
                            state   <= (state == CAL) ? ACQUIRE : REACQUIRE;
                        end
                    end

                    ACQUIRE: if (cdr_locked) begin
                        state     <= SYNC;
                        ctle_try  <= ctle_good;
                        sync_wait <= '0;
                    end

                    // A lossy channel can leave the starting CTLE code without an open eye, so
                    // while the checker finds no pattern we raise the code every SYNC_STEP updates.
                    SYNC: if (prbs_in_sync) begin
                        ctle_good   <= ctle_try;
                        state       <= TRAIN;
                        train_start <= 1'b1;
                    end else if (sync_wait == 10'(SYNC_STEP - 1)) begin
                        sync_wait <= '0;
                        if (ctle_try != 3'd6) ctle_try <= ctle_try + 1'b1;
                    end else begin
                        sync_wait <= sync_wait + 1'b1;
                    end

                    TRAIN: if (train_done) begin
                        if (train_fail) begin
                            state     <= ERROR;
                            cause_125 <= CAUSE_TRAIN_FAIL;
                        end else begin
                            ctle_good <= train_ctle;
                            fb_hold   <= train_fb;
                            state     <= RECAL;
                            cal_start <= 1'b1;
                        end
                    end

                    REACQUIRE: if (cdr_locked) state <= READY;

                    MANUAL: if (!manual) state <= BIAS;

                    default: ;
                endcase
            end
        end
    end

    // Lane clock watch
    logic       heartbeat_ref;
    logic       heartbeat_last;
    logic [4:0] quiet;

    synchronizer u_heartbeat_sync (.clk(clk_ref), .rst_n(rst_ref_n), .in(heartbeat[2]), .out(heartbeat_ref));

    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            heartbeat_last <= 1'b0;
            quiet          <= '0;
            lane_alive     <= 1'b0;
        end else begin
            heartbeat_last <= heartbeat_ref;
            if (heartbeat_ref != heartbeat_last) begin
                quiet      <= '0;
                lane_alive <= 1'b1;
            end else if (quiet == 5'(ALIVE_LIMIT)) begin
                lane_alive <= 1'b0;
            end else begin
                quiet <= quiet + 1'b1;
            end
        end
    end

    // Watchdog
    logic [8:0]  lane_status;
    logic [3:0]  cause_lane;
    logic        no_signal_ref;
    logic [3:0]  state_last;
    logic [15:0] watch;
    logic [15:0] limit;
    logic        settled;
    logic [3:0]  cause_ref;
    logic        timed_out;

    bus_sync #(.WIDTH(9)) u_status_sync (
        .clk(clk_ref), .rst_n(rst_ref_n), .in({cdr_no_signal, cause_125, state}), .out(lane_status)
    );
    assign {no_signal_ref, cause_lane, state_ref} = lane_status;

    always_comb begin
        case (state_ref)
            BIAS:               limit = 16'(BIAS_TIMEOUT);
            CAL, RECAL:         limit = 16'(CAL_TIMEOUT);
            ACQUIRE, REACQUIRE: limit = 16'(ACQUIRE_TIMEOUT);
            SYNC:               limit = 16'(SYNC_TIMEOUT);
            TRAIN:              limit = 16'(TRAIN_TIMEOUT);
            default:            limit = 16'hFFFF;
        endcase
        timed_out = (watch == limit) && (limit != 16'hFFFF);
    end

    assign go_ref = settled && lane_alive;

    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            state_last <= BIAS;
            watch      <= '0;
            settled    <= 1'b0;
            error_ref  <= 1'b0;
            cause_ref  <= CAUSE_NONE;
            ready      <= 1'b0;
            error      <= 1'b0;
            cause      <= CAUSE_NONE;
        end else begin
            state_last <= state_ref;
            if (state_ref != state_last) watch <= '0;
            else if (watch != 16'hFFFF) watch <= watch + 1'b1;

            if (!settled && watch == 16'(BIAS_SETTLE)) settled <= 1'b1;

            if (state_ref == MANUAL) begin
                error_ref <= 1'b0;
                cause_ref <= CAUSE_NONE;
            end else if (!error_ref) begin
                if (settled && !lane_alive) begin
                    error_ref <= 1'b1;
                    cause_ref <= CAUSE_NO_CLOCK;
                end else if (timed_out) begin
                    error_ref <= 1'b1;
                    case (state_ref)
                        BIAS:               cause_ref <= CAUSE_BIAS_TIMEOUT;
                        CAL, RECAL:         cause_ref <= CAUSE_CAL_TIMEOUT;
                        ACQUIRE, REACQUIRE: cause_ref <= no_signal_ref ? CAUSE_NO_SIGNAL : CAUSE_NO_LOCK;
                        SYNC:               cause_ref <= CAUSE_NO_SYNC;
                        default:            cause_ref <= CAUSE_TRAIN_TIMEOUT;
                    endcase
                end
            end

            ready <= (state_ref == READY) && !error_ref;
            error <= error_ref || (state_ref == ERROR);
            cause <= error_ref ? cause_ref : cause_lane;
        end
    end

endmodule
