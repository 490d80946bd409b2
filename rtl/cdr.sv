// Second-order bang-bang clock recovery on 16 bits an update. Alexander votes from the data and
// edge samples give one net vote, which steps a fractional phase accumulator by the proportional
// gain and, through an integrator, by the frequency estimate. Votes, the phase update and the
// interpolator decode all land in the same clk_125 register, and the data code can be moved from
// the edge code by a training offset that ramps one code an update and freezes the integrator.
module cdr #(
    parameter int LOCK_WINDOW = 64
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              enable,
    input  logic [15:0]       data,
    input  logic [15:0]       edges,
    input  logic [7:0]        kp,
    input  logic [7:0]        ki,
    input  logic signed [7:0] offset,
    output logic [14:0]       phase,
    output logic signed [19:0] freq,
    output logic signed [3:0] applied_offset,
    output logic [4:0]        data_code,
    output logic [4:0]        edge_code,
    output logic              sgnid,
    output logic              sgnqd,
    output logic [7:0]        td,
    output logic              sgnie,
    output logic              sgnqe,
    output logic [7:0]        te,
    output logic signed [1:0] vote,
    output logic              locked,
    output logic              no_signal
);

    localparam logic signed [19:0] FREQ_MAX = 20'sh7FFFF;
    localparam logic signed [19:0] FREQ_MIN = -20'sh7FFFF;
    localparam int WINDOW_BITS = $clog2(LOCK_WINDOW);

    function automatic logic [9:0] pi_decode(input logic [4:0] code);
        logic [1:0] quadrant;
        logic [3:0] cells;
        quadrant = code[4:3];
        cells    = quadrant[0] ? 4'd8 - {1'b0, code[2:0]} : {1'b0, code[2:0]};
        pi_decode[9]   = (quadrant == 2'd0) || (quadrant == 2'd3);
        pi_decode[8]   = !quadrant[1];
        pi_decode[7:0] = 8'((9'd1 << cells) - 9'd1);
    endfunction

    // Alexander votes
    logic              last_data;
    logic              last_edge;
    logic [16:0]       bits;
    logic [15:0]       samples;
    logic [4:0]        transitions_now;
    logic [4:0]        transitions_last;
    logic [4:0]        early;
    logic [4:0]        late;
    logic [15:0]       moved;
    logic [15:0]       early_bits;
    logic signed [1:0] vote_now;

    assign bits       = {data, last_data};
    assign samples    = {edges[14:0], last_edge};
    assign moved      = bits[16:1] ^ bits[15:0];
    assign early_bits = moved & ~(samples ^ bits[15:0]);

    ones_count u_moved (.bits(moved), .count(transitions_now));
    ones_count u_early (.bits(early_bits), .count(early));
    ones_count u_late (.bits(moved & ~early_bits), .count(late));

    always_comb begin
        if (!enable || early == late) vote_now = 2'sd0;
        else if (early > late) vote_now = 2'sd1;
        else vote_now = -2'sd1;
    end

    // Loop filter
    // We form the three possible phases and their decodes while the votes are still being
    // counted and let the vote pick one at the end, which keeps the vote tree and the phase
    // adder side by side instead of in series within the single clk_125 stage.
    logic signed [3:0]  target;
    logic signed [3:0]  offset_next;
    logic [14:0]        drift;
    logic [14:0]        hold;
    logic [14:0]        raised;
    logic [14:0]        lowered;
    logic [29:0]        hold_decode;
    logic [29:0]        raised_decode;
    logic [29:0]        lowered_decode;
    logic [14:0]        phase_next;
    logic [29:0]        decode_next;
    logic signed [20:0] freq_up;
    logic signed [20:0] freq_down;
    logic signed [19:0] freq_next;

    // {data code, edge code, data controls, edge controls} of a candidate phase
    function automatic logic [29:0] decode_phase(input logic [14:0] candidate, input logic signed [3:0] shift);
        logic [4:0] code;
        logic [4:0] data_code_of;
        logic [4:0] edge_code_of;
        code = candidate[14:10] + {4'd0, candidate[9]};
        data_code_of = code + {shift[3], shift};
        edge_code_of = code + 5'd8;
        decode_phase = {data_code_of, edge_code_of, pi_decode(data_code_of), pi_decode(edge_code_of)};
    endfunction

    always_comb begin
        if (offset > 8'sd7) target = 4'sd7;
        else if (offset < -8'sd8) target = -4'sd8;
        else target = offset[3:0];

        if (applied_offset < target) offset_next = applied_offset + 4'sd1;
        else if (applied_offset > target) offset_next = applied_offset - 4'sd1;
        else offset_next = applied_offset;

        drift   = {freq[19], freq[19:6]};
        hold    = phase + drift;
        raised  = hold + {3'd0, kp, 2'b00};
        lowered = hold - {3'd0, kp, 2'b00};
        hold_decode    = decode_phase(hold, offset_next);
        raised_decode  = decode_phase(raised, offset_next);
        lowered_decode = decode_phase(lowered, offset_next);

        case (vote_now)
            2'sd1:   begin phase_next = raised;  decode_next = raised_decode;  end
            -2'sd1:  begin phase_next = lowered; decode_next = lowered_decode; end
            default: begin phase_next = hold;    decode_next = hold_decode;    end
        endcase

        freq_up   = 21'(freq) + 21'($signed({1'b0, ki}));
        freq_down = 21'(freq) - 21'($signed({1'b0, ki}));
        freq_next = freq;
        if (applied_offset == 4'sd0 && vote_now == 2'sd1)
            freq_next = (freq_up > 21'(FREQ_MAX)) ? FREQ_MAX : freq_up[19:0];
        else if (applied_offset == 4'sd0 && vote_now == -2'sd1)
            freq_next = (freq_down < 21'(FREQ_MIN)) ? FREQ_MIN : freq_down[19:0];
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            last_data      <= 1'b0;
            last_edge      <= 1'b0;
            phase          <= '0;
            freq           <= '0;
            applied_offset <= '0;
            data_code      <= '0;
            edge_code      <= 5'd8;
            {sgnid, sgnqd, td} <= pi_decode(5'd0);
            {sgnie, sgnqe, te} <= pi_decode(5'd8);
            vote           <= '0;
            transitions_last <= '0;
        end else begin
            last_data      <= data[15];
            last_edge      <= edges[15];
            phase          <= phase_next;
            freq           <= freq_next;
            applied_offset <= offset_next;
            {data_code, edge_code, sgnid, sgnqd, td, sgnie, sgnqe, te} <= decode_next;
            vote           <= vote_now;
            transitions_last <= enable ? transitions_now : 5'd0;
        end
    end

    // Lock detector
    // It works on the registered vote and transition count, one update late, to stay off the
    // vote-to-phase path.
    logic [WINDOW_BITS-1:0]   window_count;
    logic [WINDOW_BITS+4:0]   transitions;
    logic signed [WINDOW_BITS+1:0] net;
    logic                     good_window;
    logic [WINDOW_BITS+4:0]   transitions_next;
    logic signed [WINDOW_BITS+1:0] net_next;
    logic                     balanced;
    logic                     active;

    always_comb begin
        transitions_next = transitions + (WINDOW_BITS+5)'(transitions_last);
        net_next = net + vote;
        balanced = (net_next <= (WINDOW_BITS+2)'(LOCK_WINDOW * 3 / 8))
                && (net_next >= -(WINDOW_BITS+2)'(LOCK_WINDOW * 3 / 8));
        active = transitions_next >= (WINDOW_BITS+5)'(2 * LOCK_WINDOW);
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            window_count <= '0;
            transitions  <= '0;
            net          <= '0;
            good_window  <= 1'b0;
            locked       <= 1'b0;
            no_signal    <= 1'b0;
        end else if (!enable) begin
            window_count <= '0;
            transitions  <= '0;
            net          <= '0;
            good_window  <= 1'b0;
            locked       <= 1'b0;
        end else begin
            window_count <= window_count + 1'b1;
            transitions  <= transitions_next;
            net          <= net_next;
            if (window_count == WINDOW_BITS'(LOCK_WINDOW - 1)) begin
                transitions <= '0;
                net         <= '0;
                no_signal   <= !active;
                good_window <= active && balanced;

                // two good windows in a row
                locked <= active && balanced && good_window;
            end
        end
    end

endmodule
