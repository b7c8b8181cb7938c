module brick7__tap_1 ();
endmodule
