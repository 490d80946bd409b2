// Number of ones in a vector, summed as a balanced tree
module ones_count #(
    parameter int WIDTH = 16
) (
    input  logic [WIDTH-1:0]             bits,
    output logic [$clog2(WIDTH+1)-1:0]   count
);

    localparam int LEAVES = 1 << $clog2(WIDTH);
    localparam int SIZE = $clog2(WIDTH + 1);

    // node k sums nodes 2k and 2k + 1, and the leaves sit at LEAVES .. 2 LEAVES - 1
    logic [SIZE-1:0] node [2*LEAVES];

    always_comb begin
        node[0] = '0;
        for (int k = 0; k < LEAVES; k++) node[LEAVES + k] = (k < WIDTH) ? SIZE'(bits[k]) : '0;
        for (int k = LEAVES - 1; k >= 1; k--) node[k] = node[2*k] + node[2*k + 1];
    end

    assign count = node[1];

endmodule
