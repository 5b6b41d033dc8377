// Behavioural model of the syndrome generator: the data columns of the received word summed over GF(2).
module syndrome_model (
    input  wire [63:0] data,
    input  wire [7:0]  check_n,
    output reg  [7:0]  syndrome,
    output wire [7:0]  syndrome_n,
    output wire [3:0]  code_id
);

    `include "hsiao_72_64.vh"

    integer column;
    always @* begin
        syndrome = ~check_n;
        for (column = 0; column < DATA_BITS; column = column + 1)
            if (data[column])
                syndrome = syndrome ^ DATA_COLUMNS[CHECK_BITS*column +: CHECK_BITS];
    end

    assign syndrome_n = ~syndrome;
    assign code_id = 4'b0110;

endmodule
