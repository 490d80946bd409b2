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
    logic        last_data;
    logic        last_edge;
    logic [16:0] bits;
    logic [15:0] samples;
    logic [4:0]  early;
    logic [4:0]  late;
    logic signed [1:0] vote_now;

    assign bits    = {data, last_data};
    assign samples = {edges[14:0], last_edge};

    always_comb begin
        early = '0;
        late  = '0;
        for (int j = 0; j < 16; j++) begin
            if (bits[j] != bits[j+1]) begin
                if (samples[j] == bits[j]) early = early + 1'b1;
                else late = late + 1'b1;
            end
        end
        if (!enable) vote_now = 2'sd0;
        else if (early > late) vote_now = 2'sd1;
        else if (early < late) vote_now = -2'sd1;
        else vote_now = 2'sd0;
    end

    // Loop filter
    logic signed [3:0]  target;
    logic signed [3:0]  offset_next;
    logic signed [20:0] freq_sum;
    logic signed [19:0] freq_next;
    logic signed [15:0] step;
    logic [14:0]        phase_next;
    logic [14:0]        rounded;
    logic [4:0]         code_next;
    logic [4:0]         data_code_next;
    logic [4:0]         edge_code_next;

    always_comb begin
        if (offset > 8'sd7) target = 4'sd7;
        else if (offset < -8'sd8) target = -4'sd8;
        else target = offset[3:0];

        if (applied_offset < target) offset_next = applied_offset + 4'sd1;
        else if (applied_offset > target) offset_next = applied_offset - 4'sd1;
        else offset_next = applied_offset;

        freq_sum = 21'(freq);
        if (applied_offset == 4'sd0) begin
            if (vote_now == 2'sd1) freq_sum = freq_sum + 21'($signed({1'b0, ki}));
            else if (vote_now == -2'sd1) freq_sum = freq_sum - 21'($signed({1'b0, ki}));
        end
        if (freq_sum > 21'(FREQ_MAX)) freq_next = FREQ_MAX;
        else if (freq_sum < 21'(FREQ_MIN)) freq_next = FREQ_MIN;
        else freq_next = freq_sum[19:0];

        step = {{2{freq[19]}}, freq[19:6]};
        if (vote_now == 2'sd1) step = step + 16'({kp, 2'b00});
        else if (vote_now == -2'sd1) step = step - 16'({kp, 2'b00});

        phase_next     = phase + step[14:0];
        rounded        = phase_next + 15'd512;
        code_next      = rounded[14:10];
        data_code_next = code_next + {offset_next[3], offset_next};
        edge_code_next = code_next + 5'd8;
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
        end else begin
            last_data      <= data[15];
            last_edge      <= edges[15];
            phase          <= phase_next;
            freq           <= freq_next;
            applied_offset <= offset_next;
            data_code      <= data_code_next;
            edge_code      <= edge_code_next;
            {sgnid, sgnqd, td} <= pi_decode(data_code_next);
            {sgnie, sgnqe, te} <= pi_decode(edge_code_next);
            vote           <= vote_now;
        end
    end

    // Lock detector
    logic [WINDOW_BITS-1:0]   window_count;
    logic [WINDOW_BITS+4:0]   transitions;
    logic signed [WINDOW_BITS+1:0] net;
    logic                     good_window;
    logic [WINDOW_BITS+4:0]   transitions_next;
    logic signed [WINDOW_BITS+1:0] net_next;
    logic                     balanced;
    logic                     active;

    always_comb begin
        transitions_next = transitions + (WINDOW_BITS+5)'(early) + (WINDOW_BITS+5)'(late);
        net_next = net + vote_now;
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
