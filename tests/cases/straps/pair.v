module pair (A, X);
    input A;
    output X;
    wire bus;
    sky130_fd_sc_hd__buf_1 u1 (.A(A), .X(bus));
    sky130_fd_sc_hd__buf_1 u2 (.A(bus), .X(X));
endmodule
