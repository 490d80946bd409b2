// Testbench wrapper: the harness hands over both words of the next clk_125 cycle at once
module lane_bench (
    input  logic        clk_word,
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic [31:0] words,
    input  logic        direct,
    input  logic [7:0]  dout_direct,
    input  logic [7:0]  eout_direct,
    input  logic        scl,
    input  logic        sda_in,
    output logic        sda_oe,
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
    output logic        clk_125,
    output logic [15:0] word,
    output logic [15:0] pattern,
    output logic        ready,
    output logic        error,
    output logic [34:0] controls,
    output logic [61:0] monitor
);

    logic [7:0] dout_word = '0;
    logic [7:0] eout_word = '0;
    logic [7:0] dout;
    logic [7:0] eout;

    // first word after clk_125 rises, second after it falls
    always @(negedge clk_word) begin
        if (clk_125) {eout_word, dout_word} <= words[15:0];
        else {eout_word, dout_word} <= words[31:16];
    end

    assign dout = direct ? dout_direct : dout_word;
    assign eout = direct ? eout_direct : eout_word;

    lane_logic lane (.*);

    // one read a cycle for the harness
    assign controls = {cal, ctle, fb, os, sgnid, sgnqd, td, sgnie, sgnqe, te};
    assign monitor = {lane.u_cdr.phase, lane.u_cdr.freq, lane.u_cdr.applied_offset,
                      lane.u_train.result_valid, lane.u_train.result_ctle, lane.u_train.result_fb,
                      lane.u_train.result_offset, lane.u_train.result_errors};

endmodule
