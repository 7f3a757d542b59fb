// ------------------------------------------------------------------
// ctrl_stub.sv  stand-in control with RD left undriven
// ------------------------------------------------------------------

module ctrl (
    input  logic       CLK,
    input  logic       CE,
    input  logic       WE,
    input  logic       RST_N,
    input  logic [5:0] A,
    input  logic [3:0] D,
    input  logic       SAE_RD,
    input  logic       WDONE,
    input  logic       RWL,
    output logic [3:0] RA,
    output logic       WLEN,
    output logic       RWLEN,
    output logic       PRE_N,
    output logic [3:0] RSEL_N,
    output logic [3:0] WSEL,
    output logic [3:0] WDATA,
    output wire        RD
);

    assign RA     = '0;
    assign WLEN   = 1'b0;
    assign RWLEN  = 1'b0;
    assign PRE_N  = 1'b0;
    assign RSEL_N = '1;
    assign WSEL   = '0;
    assign WDATA  = '0;

endmodule
