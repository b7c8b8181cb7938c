module brick7__fill_8 ();
endmodule
