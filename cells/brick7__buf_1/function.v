module brick7__buf_1 (X, A);
    output X;
    input A;

    buf (X, A);
endmodule
