primitive brick7__cel2_1_state (Y, A, B);
    output Y;
    reg Y;
    input A, B;

    initial Y = 1'b0;

    table
    //  A B : Y : Y+
        0 0 : ? : 0;
        1 1 : ? : 1;
        0 1 : ? : -;
        1 0 : ? : -;
    endtable
endprimitive

module brick7__cel2_1 (Y, A, B);
    output Y;
    input A, B;

    brick7__cel2_1_state state (Y, A, B);
endmodule
