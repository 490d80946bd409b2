// Crossing for a slowly changing bus. Every bit passes two flops, and we take the result only
// when two successive samples agree, so a bus caught in mid-change never reaches the output.
module bus_sync #(
    parameter int WIDTH = 8,
    parameter logic [WIDTH-1:0] RESET_VALUE = '0
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [WIDTH-1:0] in,
    output logic [WIDTH-1:0] out
);

    logic [WIDTH-1:0] meta;
    logic [WIDTH-1:0] sample;
    logic [WIDTH-1:0] previous;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            meta     <= RESET_VALUE;
            sample   <= RESET_VALUE;
            previous <= RESET_VALUE;
            out      <= RESET_VALUE;
        end else begin
            meta     <= in;
            sample   <= meta;
            previous <= sample;
            if (sample == previous) out <= sample;
        end
    end

endmodule
