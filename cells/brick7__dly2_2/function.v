module brick7__dly2_2 (Y, A, S0, S1);
    output Y;
    input A, S0, S1;

    buf (Y, A);
endmodule
