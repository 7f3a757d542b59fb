// ------------------------------------------------------------------
// ctrl_reset_tb.sv  unknown outputs of ctrl through reset
// ------------------------------------------------------------------

`timescale 1ns / 1ps

module ctrl_reset_tb;

    localparam int WIDTH = 14;

    logic CLK = 1'b0;
    logic RST_N;

    always #2.5 CLK = ~CLK;

    // ------------------------------------------------------------------
    // Two controls, every input low and every input high
    // ------------------------------------------------------------------

    logic [WIDTH-1:0] outputs [2];

    for (genvar level = 0; level < 2; level++) begin : controls
        logic [3:0] READ_COLUMN, WSEL, WDATA;
        logic       ACCESS, WRITE;

        // The flag returns as ACTIVE, as through its driver in the macro
        ctrl control (
            .CLK, .RST_N,
            .CE(1'(level)), .WE(1'(level)), .COLUMN({2{1'(level)}}), .D({4{1'(level)}}),
            .SAE_RD(1'(level)), .WDONE(1'(level)), .ACTIVE(ACCESS),
            .ACCESS, .WRITE, .READ_COLUMN, .WSEL, .WDATA
        );

        assign outputs[level] = {ACCESS, WRITE, READ_COLUMN, WSEL, WDATA};
    end

    // ------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------

    int unknown = 0;
    int checks  = 0;

    task automatic check(input string phase);
        for (int level = 0; level < 2; level++)
            for (int index = 0; index < WIDTH; index++) begin
                checks++;
                if (outputs[level][index] !== 1'b0 && outputs[level][index] !== 1'b1) begin
                    unknown++;
                    $display("unknown: output bit %0d of the control with inputs at %0d, %s, %.1f ns",
                             index, level, phase, $realtime);
                end
            end
    endtask

    // RST_N is unknown until it falls at 0.5 ns, since a level set at time 0
    // can reach the flops' reset before they are initialised and be missed.
    // The reset spans the edges at 2.5 and 7.5 ns and is released half a
    // period before the edge at 12.5 ns.
    initial begin
        #0.5  RST_N = 1'b0;
        #0.5  check("in reset before the first edge");
        #3    check("in reset after the first edge");
        #5    check("in reset after the second edge");
        #1    RST_N = 1'b1;
        #2.4  check("just before the first edge after release");
        #0.2  check("just after the first edge after release");
        repeat (4) begin
            #2.4 check("mid-cycle");
            #2.4 check("before the edge");
            #0.2;
        end
        $display("unknown_outputs = %0d", unknown);
        $display("checks = %0d", checks);
        $finish;
    end

endmodule
