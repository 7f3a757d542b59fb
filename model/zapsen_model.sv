// ------------------------------------------------------------------
// zapsen_model.sv  real-number model of the Zapsen macro
// ------------------------------------------------------------------

`timescale 1ns / 1ps

// The defaults are the model bench's figures at typ (scripts/model.tcl);
// the bench sets every parameter from its own block runs at each corner.
module zapsen_model #(
    parameter real VDD_V          = 1.2,

    // control, clock pin to WLON and to ACTIVE. The names are those of the
    // first cut's enables, WLEN and RWLEN.
    parameter real T_CLK_WLEN     = 0.567,
    parameter real T_CLK_RWLEN    = 0.597,

    // decoder, replica word line and chain
    parameter real T_DECODE       = 0.208, // WLON to word line
    parameter real T_REPLICA      = 0.186, // ACTIVE to RWL
    parameter real T_SE           = 0.260, // RWL to SAE_RD
    parameter real T_WRITE_TAP    = 0.571, // RWL to WDONE

    // bit-line
    parameter real I_CELL0_UA     = 53.7,  // cell holding 0, reads on BL
    parameter real I_CELL1_UA     = 53.7,  // cell holding 1, reads on BLB
    parameter real C_BL_FF        = 35.1,

    // amplifier, latch and output
    parameter real T_RESOLVE_1V   = 0.451, // resolution at 1 V of input
    parameter real TAU            = 0.054, // regeneration time constant
    parameter real T_OUTPUT       = 0.142, // decision to Q
    parameter real VOS_MEAN_MV    = 0.0,
    parameter real VOS_SIGMA_MV   = 0.0,
    parameter int  SEED           = 1
) (
    input  logic       CLK,
    input  logic       CE,
    input  logic       WE,
    input  logic       RST_N,
    input  logic [5:0] A,
    input  logic [3:0] D,
    output logic [3:0] Q
);

    // Times are in ns, as the timescale.

    // ------------------------------------------------------------------
    // Control
    // ------------------------------------------------------------------

    logic [5:0] address;
    logic [3:0] ra, read_column, rsel_n, wsel, wdata;
    logic       access, write, active, rd;
    logic       sae, sae_rd, wdone;

    // The address latches open only while CLK is low and no access runs
    always_latch
        if (!CLK && !active && !sae) address = A;

    assign ra = address[5:2];

    ctrl control (
        .CLK, .CE, .WE, .RST_N, .COLUMN(address[1:0]), .D,
        .SAE_RD(sae_rd), .WDONE(wdone), .ACTIVE(active),
        .ACCESS(access), .WRITE(write), .READ_COLUMN(read_column),
        .WSEL(wsel), .WDATA(wdata)
    );

    // The kit cells switch in zero time in this simulation, so the
    // control's clock-to-output delays are put on the flag's driver, once
    // as the decoder's enable and once as the replica's. Transport delays
    // keep both edges.
    logic wlen_out, rwlen_out;
    always @(access) active    <= #(T_CLK_WLEN)  access;
    always @(access) rwlen_out <= #(T_CLK_RWLEN) access;
    assign wlen_out = active;

    assign rd     = ~write;
    assign rsel_n = ~({4{active}} & read_column);

    // ------------------------------------------------------------------
    // Replica word line and chain
    // ------------------------------------------------------------------

    logic rwl, write_done;
    always @(rwlen_out) rwl <= #(T_REPLICA) rwlen_out;
    always @(rwl) sae <= #(T_SE) rwl;
    always @(rwl) write_done <= #(T_WRITE_TAP) rwl;

    assign sae_rd = sae & rd;
    assign wdone  = write_done;

    // ------------------------------------------------------------------
    // Word line
    // ------------------------------------------------------------------

    // The row is latched with the enable; the word line rises T_DECODE
    // after it, and the read differential counts from that time.
    logic       word_line;
    logic [3:0] row;
    realtime    t_word_line;

    always @(wlen_out) word_line <= #(T_DECODE) wlen_out;

    always @(posedge word_line) begin
        row         = ra;
        t_word_line = $realtime;
    end

    // ------------------------------------------------------------------
    // Array
    // ------------------------------------------------------------------

    // Unwritten cells are unknown. A bench may load a start pattern, one
    // line of 16 binary digits a row, column 15 first.
    logic [15:0] cells [16];
    string       start_file;

    initial begin
        foreach (cells[r]) cells[r] = 'x;
        if ($value$plusargs("start=%s", start_file))
            $readmemb(start_file, cells);
    end

    function automatic int selected(input logic [3:0] one_hot);
        for (int position = 0; position < 4; position++)
            if (one_hot[position] === 1'b1) return position;
        return -1;
    endfunction

    // Write: the selected cells take WDATA when the write pulse ends
    always @(posedge wdone) begin
        int position;
        position = selected(wsel);
        if (!rd && word_line && position >= 0)
            for (int bit_index = 0; bit_index < 4; bit_index++)
                cells[row][4 * bit_index + position] = wdata[bit_index];
    end

    // ------------------------------------------------------------------
    // Read
    // ------------------------------------------------------------------

    // Offsets, one draw for each amplifier
    real offset_mv [4];
    initial begin
        int seed;
        seed = SEED;
        foreach (offset_mv[b])
            offset_mv[b] = VOS_MEAN_MV + VOS_SIGMA_MV * $dist_normal(seed, 0, 1000) / 1000.0;
    end

    // The selected line of each pair falls at I_cell / C_BL from the
    // word line until SAE_RD. The amplifier decides on the sign of the
    // differential less its offset, in a time that grows as the log of
    // the input falls, and Q follows after the latch and output stage.
    initial Q = '0;

    function automatic real differential_mv(input logic stored, input real elapsed);
        real current, swing;
        current = stored ? I_CELL1_UA : I_CELL0_UA;
        swing   = current * elapsed / C_BL_FF;            // uA ns / fF = V
        if (swing > VDD_V) swing = VDD_V;
        return (stored ? swing : -swing) * 1000.0;
    endfunction

    for (genvar b = 0; b < 4; b++) begin : amplifiers
        logic stored;
        real  elapsed, input_mv, magnitude, delay;

        always @(posedge sae_rd) begin
            elapsed = word_line ? $realtime - t_word_line : 0.0;
            stored  = (selected(~rsel_n) >= 0) ? cells[row][4 * b + selected(~rsel_n)] : 1'bx;
            input_mv  = (stored === 1'bx) ? 0.0 : differential_mv(stored, elapsed) - offset_mv[b];
            magnitude = (input_mv < 0.0) ? -input_mv : input_mv;
            if (magnitude < 1e-3) magnitude = 1e-3;
            delay = T_RESOLVE_1V + TAU * $ln(1000.0 / magnitude);
            if (delay < T_RESOLVE_1V) delay = T_RESOLVE_1V;
            Q[b] <= #(delay + T_OUTPUT) (stored === 1'bx) ? 1'bx : (input_mv > 0.0);
        end
    end

endmodule
