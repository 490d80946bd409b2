// I2C-style register target on clk_ref. SCL and SDA are oversampled, so the bus must run well
// below clk_ref/8. A write carries the register pointer and at most one data byte, and the byte
// is stored only at a STOP on a byte boundary, so a transaction cut short by a START, a STOP or
// a further byte changes no register. Reads return consecutive registers from the pointer, except
// that a burst from the scan map's data register stays there and steps the map pointer instead.
module regs #(
    parameter logic [6:0] DEVICE = 7'h2A,
    parameter logic [7:0] KP_RESET = 8'd32,
    parameter logic [7:0] KI_RESET = 8'd2
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        scl,
    input  logic        sda_in,
    output logic        sda_oe,

    output logic        manual,
    output logic        long_pattern,
    output logic        invert,
    output logic [2:0]  manual_ctle,
    output logic [1:0]  manual_fb,
    output logic [5:0]  manual_os,
    output logic [7:0]  kp,
    output logic [7:0]  ki,
    output logic [7:0]  phase_offset,
    output logic        clear_toggle,
    output logic        written,
    output logic        scan_start,
    output logic [4:0]  map_pointer,

    input  logic        ready,
    input  logic        error,
    input  logic        lane_alive,
    input  logic        tie_broken,
    input  logic        locked,
    input  logic        in_sync,
    input  logic [3:0]  cause,
    input  logic [3:0]  state,
    input  logic [15:0] errors,
    input  logic [3:0]  applied_offset,
    input  logic [4:0]  data_code,
    input  logic [2:0]  ctle,
    input  logic [1:0]  fb,
    input  logic [5:0]  os,
    input  logic [2:0]  train_width,
    input  logic        scan_busy,
    input  logic        scan_done,
    input  logic        scan_clipped,
    input  logic [2:0]  scan_cause,
    input  logic [5:0]  scan_trim,
    input  logic [7:0]  map_byte
);

    localparam logic [7:0] SCAN_CONTROL = 8'h10, MAP_POINTER = 8'h14, MAP_DATA = 8'h15;

    // Bus sampling
    logic scl_meta, scl_now, scl_last;
    logic sda_meta, sda_now, sda_last;
    logic scl_rise, scl_fall, start_seen, stop_seen;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            {scl_meta, scl_now, scl_last} <= '1;
            {sda_meta, sda_now, sda_last} <= '1;
        end else begin
            {scl_last, scl_now, scl_meta} <= {scl_now, scl_meta, scl};
            {sda_last, sda_now, sda_meta} <= {sda_now, sda_meta, sda_in};
        end
    end

    assign scl_rise   = scl_now && !scl_last;
    assign scl_fall   = !scl_now && scl_last;
    assign start_seen = scl_now && scl_last && sda_last && !sda_now;
    assign stop_seen  = scl_now && scl_last && !sda_last && sda_now;

    // Register read mux
    logic [7:0] pointer;
    logic [7:0] errors_high;
    logic [7:0] read_value;

    always_comb begin
        case (pointer)
            8'h00:   read_value = {7'd0, manual};
            8'h01:   read_value = {6'd0, invert, long_pattern};
            8'h02:   read_value = {5'd0, ctle};
            8'h03:   read_value = {6'd0, fb};
            8'h04:   read_value = {2'd0, os};
            8'h05:   read_value = kp;
            8'h06:   read_value = ki;
            8'h07:   read_value = phase_offset;
            8'h08:   read_value = {2'd0, in_sync, locked, tie_broken, lane_alive, error, ready};
            8'h09:   read_value = {4'd0, cause};
            8'h0A:   read_value = {4'd0, state};
            8'h0B:   read_value = errors[7:0];
            8'h0C:   read_value = errors_high;
            8'h0D:   read_value = {{4{applied_offset[3]}}, applied_offset};
            8'h0E:   read_value = {3'd0, data_code};
            8'h0F:   read_value = {5'd0, train_width};
            8'h11:   read_value = {5'd0, scan_clipped, scan_done, scan_busy};
            8'h12:   read_value = {5'd0, scan_cause};
            8'h13:   read_value = {2'd0, scan_trim};
            MAP_POINTER: read_value = {3'd0, map_pointer};
            MAP_DATA: read_value = map_byte;
            default: read_value = 8'h00;
        endcase
    end

    // Transaction
    typedef enum logic [2:0] {IDLE, ADDRESS, POINTER, WRITE, READ, READ_ACK} phase_t;

    phase_t     phase;
    logic [3:0] bit_count;
    logic [7:0] shift;
    logic       reading;
    logic       acking;
    logic       staged;
    logic [7:0] staged_value;
    logic       store;

    // the STOP's own clock counts as one bit read low
    assign store = stop_seen && phase == WRITE && staged
                && (bit_count == 4'd0 || (bit_count == 4'd1 && !shift[0]));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            written    <= 1'b0;
            scan_start <= 1'b0;
        end else begin
            written    <= store;
            scan_start <= store && pointer == SCAN_CONTROL && staged_value[0];
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase        <= IDLE;
            bit_count    <= '0;
            shift        <= '0;
            reading      <= 1'b0;
            acking       <= 1'b0;
            staged       <= 1'b0;
            staged_value <= '0;
            sda_oe       <= 1'b0;
            pointer      <= '0;
            errors_high  <= '0;
            manual       <= 1'b0;
            long_pattern <= 1'b0;
            invert       <= 1'b0;
            manual_ctle  <= 3'd3;
            manual_fb    <= 2'd1;
            manual_os    <= 6'd32;
            kp           <= KP_RESET;
            ki           <= KI_RESET;
            phase_offset <= '0;
            clear_toggle <= 1'b0;
            map_pointer  <= '0;
        end else if (start_seen) begin
            phase     <= ADDRESS;
            bit_count <= '0;
            acking    <= 1'b0;
            staged    <= 1'b0;
            sda_oe    <= 1'b0;
        end else if (stop_seen) begin
            if (store) begin
                case (pointer)
                    8'h00: manual <= staged_value[0];
                    8'h01: {invert, long_pattern} <= staged_value[1:0];
                    8'h02: manual_ctle <= (staged_value[2:0] > 3'd6) ? 3'd6 : staged_value[2:0];
                    8'h03: manual_fb <= staged_value[1:0];
                    8'h04: manual_os <= staged_value[5:0];
                    8'h05: kp <= staged_value;
                    8'h06: ki <= staged_value;
                    8'h07: phase_offset <= staged_value;
                    8'h0B: clear_toggle <= !clear_toggle;
                    MAP_POINTER: map_pointer <= staged_value[4:0];
                    default: ;
                endcase
            end
            phase  <= IDLE;
            staged <= 1'b0;
            acking <= 1'b0;
            sda_oe <= 1'b0;
        end else if (phase != IDLE) begin
            if (scl_rise && !acking) begin
                if (phase == READ_ACK) begin
                    if (sda_now) begin
                        phase <= IDLE;
                    end else begin
                        if (pointer != MAP_DATA) pointer <= pointer + 1'b1;
                        phase <= READ;
                    end
                end else if (phase != READ) begin
                    shift     <= {shift[6:0], sda_now};
                    bit_count <= bit_count + 1'b1;
                end
            end

            if (scl_fall) begin
                if (acking) begin
                    // end of the acknowledge clock
                    acking <= 1'b0;
                    sda_oe <= 1'b0;
                    if (phase == ADDRESS && reading) phase <= READ;
                    else if (phase == ADDRESS) phase <= POINTER;
                    if (reading && phase == ADDRESS) begin
                        sda_oe    <= !read_value[7];
                        shift     <= {read_value[6:0], 1'b0};
                        bit_count <= 4'd1;
                        if (pointer == 8'h0B) errors_high <= errors[15:8];
                        if (pointer == MAP_DATA) map_pointer <= map_pointer + 1'b1;
                    end
                end else begin
                    case (phase)
                        ADDRESS: if (bit_count == 4'd8) begin
                            bit_count <= '0;
                            if (shift[7:1] == DEVICE) begin
                                reading <= shift[0];
                                acking  <= 1'b1;
                                sda_oe  <= 1'b1;
                            end else begin
                                phase <= IDLE;
                            end
                        end

                        POINTER: if (bit_count == 4'd8) begin
                            bit_count <= '0;
                            pointer   <= shift;
                            acking    <= 1'b1;
                            sda_oe    <= 1'b1;
                            phase     <= WRITE;
                        end

                        WRITE: if (bit_count == 4'd8) begin
                            bit_count <= '0;
                            if (staged) begin
                                // a second data byte is refused and spoils the write
                                staged <= 1'b0;
                                phase  <= IDLE;
                            end else begin
                                staged       <= 1'b1;
                                staged_value <= shift;
                                acking       <= 1'b1;
                                sda_oe       <= 1'b1;
                            end
                        end

                        READ: begin
                            if (bit_count == 4'd0) begin
                                sda_oe    <= !read_value[7];
                                shift     <= {read_value[6:0], 1'b0};
                                bit_count <= 4'd1;
                                if (pointer == 8'h0B) errors_high <= errors[15:8];
                        if (pointer == MAP_DATA) map_pointer <= map_pointer + 1'b1;
                            end else if (bit_count == 4'd8) begin
                                sda_oe    <= 1'b0;
                                bit_count <= '0;
                                phase     <= READ_ACK;
                            end else begin
                                sda_oe    <= !shift[7];
                                shift     <= {shift[6:0], 1'b0};
                                bit_count <= bit_count + 1'b1;
                            end
                        end

                        READ_ACK: ;

                        default: phase <= IDLE;
                    endcase
                end
            end
        end
    end

endmodule
