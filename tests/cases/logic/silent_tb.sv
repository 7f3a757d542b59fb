// ------------------------------------------------------------------
// silent_tb.sv  bench that prints no count
// ------------------------------------------------------------------

module silent_tb;
    initial $display("done");
endmodule
