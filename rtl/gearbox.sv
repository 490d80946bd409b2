// Two clk_word words into one clk_125 word. We divide clk_word by two here and load the 16-bit
// word on the clk_word edge where clk_125 falls, so the word is half a clk_125 period old when
// the data path samples it and the divided clock never races its own data.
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
            data        <= '0;
            edges       <= '0;
        end else begin
            clk_125 <= ~clk_125;
            if (!clk_125) begin
                first_data  <= dout;
                first_edges <= eout;
            end else begin
                data  <= {dout, first_data};
                edges <= {eout, first_edges};
            end
        end
    end

endmodule
