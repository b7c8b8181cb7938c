module brick7__buf_2 (X, A);
    output X;
    input A;

    buf (X, A);
endmodule
