primitive brick7__dff_1_state (Q, D, CLK);
    output Q;
    reg Q;
    input D, CLK;

    initial Q = 1'b0;

    table
    //  D  CLK  : Q : Q+
        0  (01) : ? : 0;
        1  (01) : ? : 1;
        0  (0x) : 0 : 0;
        1  (0x) : 1 : 1;
        ?  (?0) : ? : -;
        ?  (1x) : ? : -;
        *   ?   : ? : -;
    endtable
endprimitive

module brick7__dff_1 (Q, CLK, D);
    output Q;
    input CLK, D;

    brick7__dff_1_state state (Q, D, CLK);
endmodule
