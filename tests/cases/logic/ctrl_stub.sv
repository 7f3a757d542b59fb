// ------------------------------------------------------------------
// ctrl_stub.sv  stand-in control with WRITE left undriven
// ------------------------------------------------------------------

module ctrl (
    input  logic       CLK,
    input  logic       CE,
    input  logic       WE,
    input  logic       RST_N,
    input  logic [1:0] COLUMN,
    input  logic [3:0] D,
    input  logic       SAE_RD,
    input  logic       WDONE,
    input  logic       ACTIVE,
    output logic       ACCESS,
    output wire        WRITE,
    output logic [3:0] READ_COLUMN,
    output logic [3:0] WSEL,
    output logic [3:0] WDATA
);

    assign ACCESS      = 1'b0;
    assign READ_COLUMN = '0;
    assign WSEL        = '0;
    assign WDATA       = '0;

endmodule
