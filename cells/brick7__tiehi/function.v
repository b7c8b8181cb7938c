module brick7__tiehi (HI);
    output HI;

    assign HI = 1'b1;
endmodule
