// Yosys gates onto the cells of one library, named by the defines XOR2, XNOR2 and INV.

module \$_XOR_ (input A, input B, output Y);
    `XOR2 _TECHMAP_REPLACE_ (.A(A), .B(B), .X(Y));
endmodule

module \$_XNOR_ (input A, input B, output Y);
    `XNOR2 _TECHMAP_REPLACE_ (.A(A), .B(B), .Y(Y));
endmodule

module \$_NOT_ (input A, output Y);
    `INV _TECHMAP_REPLACE_ (.A(A), .Y(Y));
endmodule
