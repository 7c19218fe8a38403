// an_tap: tap column, no logic (function model)
module an_tap ();
endmodule
