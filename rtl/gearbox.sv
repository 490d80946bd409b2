// Two clk_word words into one clk_125 word. We divide clk_word by two here, hold the earlier word on
// the clk_word edge where clk_125 falls, and take it with the later word straight from the pins on
// the next rising edge of clk_125, so a dout change reaches the clk_125 register within one cycle and
// the data path behind it still gets a whole clk_125 period.
module gearbox (
    input  logic        clk_word,
    input  logic        rst_n,
    input  logic [7:0]  dout,
    input  logic [7:0]  eout,
    output logic        clk_125,
    output logic [15:0] data,
    output logic [15:0] edges
);

    logic [7:0] first_data;
    logic [7:0] first_edges;

    always_ff @(posedge clk_word or negedge rst_n) begin
        if (!rst_n) begin
            clk_125     <= 1'b0;
            first_data  <= '0;
            first_edges <= '0;
        end else begin
            clk_125 <= ~clk_125;
            if (clk_125) begin
                first_data  <= dout;
                first_edges <= eout;
            end
        end
    end

    always_ff @(posedge clk_125 or negedge rst_n) begin
        if (!rst_n) begin
            data  <= '0;
            edges <= '0;
        end else begin
            data  <= {dout, first_data};
            edges <= {eout, first_edges};
        end
    end

endmodule
