// ------------------------------------------------------------------
// read_tb.sv  the model's two reads, as in model_read.sp
// ------------------------------------------------------------------

`timescale 1ns / 1ps

module read_tb;

    // The corner's parameters, written by scripts/model.tcl
    `include "model_params.svh"

    logic       CLK = 1'b0, CE = 1'b1, WE = 1'b0, RST_N = 1'b1;
    logic [5:0] A = 6'd2;
    logic [3:0] D = 4'b0000;
    logic [3:0] Q;

    zapsen_model #(
        .VDD_V(VDD_V), .T_CLK_WLEN(T_CLK_WLEN), .T_CLK_RWLEN(T_CLK_RWLEN),
        .T_DECODE(T_DECODE), .T_REPLICA(T_REPLICA), .T_SE(T_SE), .T_WRITE_TAP(T_WRITE_TAP),
        .I_CELL0_UA(I_CELL0_UA), .I_CELL1_UA(I_CELL1_UA), .C_BL_FF(C_BL_FF),
        .T_RESOLVE_1V(T_RESOLVE_1V), .TAU(TAU), .T_OUTPUT(T_OUTPUT),
        .VOS_MEAN_MV(VOS_MEAN_MV), .VOS_SIGMA_MV(VOS_SIGMA_MV)
    ) macro (.*);

    // Reset is asserted after time 0, since an edge at time 0 can be
    // missed by the control's asynchronous reset
    initial begin
        #0.5 RST_N = 1'b0;
        #1.5 RST_N = 1'b1;
        #3   CLK = 1'b1;
        #2.5 CLK = 1'b0; A = 6'd0;
        #2.5 CLK = 1'b1;
        #2.5 CLK = 1'b0;
        #2.5 CLK = 1'b1;
    end

    // Q edges after each clock edge
    real t_edge, t_access;
    int  edges;

    initial begin
        t_access = 0.0;
        edges    = 0;
    end

    always @(posedge CLK) t_edge = $realtime;

    for (genvar b = 0; b < 4; b++) begin : watch
        always @(Q[b]) if ($realtime > 0.0) begin
            edges++;
            if ($realtime - t_edge > t_access) t_access = $realtime - t_edge;
        end
    end

    initial begin
        #14.9;
        if (Q !== 4'b0000 || edges != 8)
            $display("error: the model's reads gave Q %b after %0d edges, not 0000 after 8",
                     Q, edges);
        else
            $display("model_access_ns = %.4f", t_access);
        $finish;
    end

endmodule
