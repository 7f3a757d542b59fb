// ------------------------------------------------------------------
// ctrl.sv  Zapsen access control and port drivers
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
    output logic       RD
);

    logic       data_clock;
    logic       write_request;
    logic [5:0] address;
    logic       write;
    logic       done;
    logic       clear_n;
    logic       active;
    logic       active_slow;
    logic       active_delayed;
    logic       active_delayed_n;
    logic [3:0] data;
    logic [3:0] column;
    logic [3:0] read_column;
    logic [3:0] write_column;
    logic       precharge_on;
    logic [3:0] read_select_n;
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

    // address and mode
    always_ff @(posedge CLK or negedge RST_N)
        if (!RST_N) begin
            address <= '0;
            write   <= 1'b0;
        end else begin
            address <= A;
            write   <= WE;
        end

    // access flag, cleared by the end of the sense or write pulse. The clear
    // ends as soon as active_delayed has fallen, instead of when the pulse
    // itself ends: the pulse ends only after the replica word line and the
    // chain have reset, 1.6 ns later at slow, which put the release of the
    // clear within 0.25 ns of the next edge and lost writes (design notes,
    // section 3.10). The pulses are low again long before the next cycle's
    // active_delayed rises.
    assign done    = (write ? WDONE : SAE_RD) & active_delayed;
    assign clear_n = RST_N & ~done;

    always_ff @(posedge CLK or negedge clear_n)
        if (!clear_n) active <= 1'b0;
        else          active <= CE;

    // write data
    always_ff @(posedge data_clock or negedge RST_N)
        if (!RST_N) data <= '0;
        else        data <= D;

    // ------------------------------------------------------------------
    // Enables and selects
    // ------------------------------------------------------------------

    // Every select and enable waits for active_delayed, so that the address
    // decode has settled before any of them can rise. Only the rising edge
    // is delayed: the NAND of active and its delayed copy lets the fall pass
    // at once, so the word line and the replica end one delay cell sooner
    // and the self-timed cycle fits the 5 ns period at slow. The inverter
    // drives the 35 fF of gates behind it.
    (* keep *) sg13g2_dlygate4sd1_1 active_delay  (.X(active_slow),      .A(active));
    (* keep *) sg13g2_nand2_1       active_gate   (.Y(active_delayed_n), .A(active), .B(active_slow));
    (* keep *) sg13g2_inv_4         active_driver (.Y(active_delayed),   .A(active_delayed_n));

    assign column       = 4'b0001 << address[1:0];
    assign read_column  = {4{~write}} & column;
    assign write_column = {4{write}} & column;

    // ------------------------------------------------------------------
    // Port drivers
    // ------------------------------------------------------------------

    // Enables and selects pass one gate and one driver after
    // active_delayed. The gates are placed by hand because the mapper
    // merged the column terms into wider gates, which left the read selects
    // two stages behind WLEN.

    // PRE_N: 16 precharge stages and 4 amplifier input precharges, 130 fF
    (* keep *) sg13g2_nor2_2 precharge_gate (.Y(precharge_on), .A(active_delayed), .B(RWL));
    (* keep *) sg13g2_inv_8  pre_n_driver   (.Y(PRE_N), .A(precharge_on));

    // WLEN falls one gate after the amplifiers fire, which ends the word
    // line before the selected bit-line swings much further. SAE_RD comes
    // from the chain's read-gated last stage, so a write keeps WLEN until
    // active_delayed falls. 8 predecoder enables and 3 fF of wire, 28 fF.
    (* keep *) sg13g2_nor2_2 wlen_gate (.Y(WLEN), .A(active_delayed_n), .B(SAE_RD));

    // RD gates the chain's last stage next to the slices, and the
    // word-line kill next to the decoder
    (* keep *) sg13g2_inv_2 rd_driver (.Y(RD), .A(write));

    // RWLEN, RA and WDATA: one gate and a short wire each
    (* keep *) sg13g2_buf_2 rwlen_driver (.X(RWLEN), .A(active_delayed));

    for (genvar i = 0; i < 4; i++) begin : drivers
        (* keep *) sg13g2_nand2_1 read_gate  (.Y(read_select_n[i]),  .A(active_delayed), .B(read_column[i]));
        (* keep *) sg13g2_nand2_1 write_gate (.Y(write_select_n[i]), .A(active_delayed), .B(write_column[i]));

        (* keep *) sg13g2_buf_4 rsel_n_driver (.X(RSEL_N[i]), .A(read_select_n[i]));
        (* keep *) sg13g2_inv_4 wsel_driver   (.Y(WSEL[i]),   .A(write_select_n[i]));
        (* keep *) sg13g2_buf_2 ra_driver     (.X(RA[i]),     .A(address[i + 2]));
        (* keep *) sg13g2_buf_2 wdata_driver  (.X(WDATA[i]),  .A(data[i]));
    end

endmodule
