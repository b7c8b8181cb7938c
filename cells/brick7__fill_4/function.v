module brick7__fill_4 ();
endmodule
