// ------------------------------------------------------------------
// ctrl.sv  Zapsen access sequencing, write mode and data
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
    output logic       WRITE,
    output logic [3:0] READ_COLUMN,
    output logic [3:0] WSEL,
    output logic [3:0] WDATA
);

    logic       data_clock;
    logic       write_request;
    logic       done;
    logic       clear_n;
    logic [3:0] data;
    logic [3:0] select;
    logic [3:0] write_select_n;

    // ------------------------------------------------------------------
    // Clock gate
    // ------------------------------------------------------------------

    // Only the data registers are gated. The access registers are clocked
    // every cycle on CLK itself, since a gate there would add its delay to
    // every read and save energy only in idle cycles.
    assign write_request = CE & WE;

    (* keep *) sg13g2_lgcp_1 data_gate (.GCLK(data_clock), .CLK(CLK), .GATE(write_request));

    // ------------------------------------------------------------------
    // Registers
    // ------------------------------------------------------------------

    // mode
    always_ff @(posedge CLK or negedge RST_N)
        if (!RST_N) WRITE <= 1'b0;
        else        WRITE <= WE;

    // Access flag, cleared by the end of the sense or write pulse. ACTIVE is
    // the flag after its driver outside this block, so the clear ends as soon
    // as the driven flag has fallen and not when the pulse itself ends, which
    // comes only after the replica word line and the chain have reset
    // (design notes, section 3.10).
    assign done    = (WRITE ? WDONE : SAE_RD) & ACTIVE;
    assign clear_n = RST_N & ~done;

    always_ff @(posedge CLK or negedge clear_n)
        if (!clear_n) ACCESS <= 1'b0;
        else          ACCESS <= CE;

    // write data
    always_ff @(posedge data_clock or negedge RST_N)
        if (!RST_N) data <= '0;
        else        data <= D;

    // ------------------------------------------------------------------
    // Column selects
    // ------------------------------------------------------------------

    // COLUMN comes from the address latches, which settle while CLK is low,
    // so only WRITE changes at the edge. The write gate takes WRITE itself
    // next to ACTIVE: in a read after a write, WRITE falls one flop after
    // the edge and ACTIVE one flop and two driver stages after it, so WSEL
    // does not pulse at the start of the read. The netlist is read by
    // ngspice, which ignores case, so no internal name repeats a port's.
    assign select      = 4'b0001 << COLUMN;
    assign READ_COLUMN = {4{~WRITE}} & select;

    for (genvar i = 0; i < 4; i++) begin : drivers
        (* keep *) sg13g2_nand3_1 write_gate (.Y(write_select_n[i]), .A(ACTIVE), .B(WRITE), .C(select[i]));

        (* keep *) sg13g2_inv_4 wsel_driver  (.Y(WSEL[i]),  .A(write_select_n[i]));
        (* keep *) sg13g2_buf_2 wdata_driver (.X(WDATA[i]), .A(data[i]));
    end

endmodule
