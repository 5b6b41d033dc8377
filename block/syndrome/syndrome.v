// Syndrome generator of the (72,64) SEC-DED code, with the check bits stored inverted.
module syndrome (
    input  wire [63:0] data,
    input  wire [7:0]  check_n,     // check bits as stored
    output wire [7:0]  syndrome,
    output wire [7:0]  syndrome_n,  // for the error decoder's AND plane
    output wire [3:0]  code_id
);

    localparam [3:0] CODE_ID = 4'b0110;

    syndrome_parity parity (
        .data(data),
        .check_n(check_n),
        .syndrome(syndrome)
    );

    assign syndrome_n = ~syndrome;
    assign code_id = CODE_ID;

endmodule

// One parity tree for each row of the check matrix.
module syndrome_parity (
    input  wire [63:0] data,
    input  wire [7:0]  check_n,
    output wire [7:0]  syndrome
);

    `include "hsiao_72_64.vh"

    genvar row, column;
    generate
        for (row = 0; row < CHECK_BITS; row = row + 1) begin : rows
            wire [DATA_BITS-1:0] covered;
            for (column = 0; column < DATA_BITS; column = column + 1) begin : columns
                assign covered[column] = DATA_COLUMNS[CHECK_BITS*column + row];
            end
            assign syndrome[row] = ^(data & covered) ^ ~check_n[row];
        end
    endgenerate

endmodule
