// ------------------------------------------------------------------
// broken_tb.sv  bench that does not compile
// ------------------------------------------------------------------

module broken_tb;
    initial $display("checks = 1")
endmodule
