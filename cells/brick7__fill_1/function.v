module brick7__fill_1 ();
endmodule
