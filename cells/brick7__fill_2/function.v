module brick7__fill_2 ();
endmodule
