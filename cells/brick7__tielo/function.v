module brick7__tielo (LO);
    output LO;

    assign LO = 1'b0;
endmodule
