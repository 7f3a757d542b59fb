// ------------------------------------------------------------------
// logic_bench.sv  self-checking bench of the control around the model
// ------------------------------------------------------------------

`timescale 1ns / 1ps

module logic_bench;

    localparam real PERIOD = 5.0;
    localparam real ACCESS = 3.5;
    localparam int  SEED   = 1;
    localparam int  RANDOM = 300;

    typedef enum {READ, WRITE, IDLE, RESET} operation_t;

    logic       CLK = 1'b0, CE = 1'b0, WE = 1'b0, RST_N;
    logic [5:0] A = '0;
    logic [3:0] D = '0;
    logic [3:0] Q;

    zapsen_model macro (.*);

    always #(PERIOD / 2) CLK = ~CLK;

    // ------------------------------------------------------------------
    // Reference
    // ------------------------------------------------------------------

    logic [3:0] memory [64];
    logic [3:0] expected;
    logic       expected_known = 1'b0;

    operation_t next_operation = RESET, operation = RESET;
    logic [5:0] next_address = '0, address;
    logic [3:0] next_data = '0, data;

    int failures = 0;
    int checks   = 0;
    int cycles   = 0;
    int changes [4];

    task automatic fail(input string what);
        failures++;
        if (failures <= 20)
            $display("failure: %s, %s cycle at %.1f ns, address %0d, Q %b, expected %b",
                     what, operation.name(), $realtime, address, Q, expected);
    endtask

    // Each rising edge starts a cycle of the operation set half a period
    // before it. Q is checked at the access limit and again just before
    // the next edge.
    always @(posedge CLK) begin
        operation = next_operation;
        address   = next_address;
        data      = next_data;
        cycles++;
        foreach (changes[b]) changes[b] = 0;

        case (operation)
            WRITE: memory[address] = data;
            READ: begin
                expected       = memory[address];
                expected_known = 1'b1;
            end
            default: ;
        endcase

        #(ACCESS);
        if (expected_known) begin
            checks++;
            if (Q !== expected) fail("Q late or wrong at the access limit");
        end
        #(PERIOD - ACCESS - 0.1);
        if (expected_known) begin
            checks++;
            if (Q !== expected) fail("Q wrong before the next edge");
        end
    end

    // A bit of Q may change once in a read and never in another cycle
    for (genvar b = 0; b < 4; b++) begin : watch
        always @(Q[b]) if (cycles > 0) begin
            changes[b]++;
            checks++;
            if (operation != READ)
                fail($sformatf("Q[%0d] moved", b));
            else if (changes[b] > 1)
                fail($sformatf("Q[%0d] moved twice", b));
        end
    end

    // ------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------

    // Inputs change on the falling edge, half a period before the edge that
    // samples them. An idle cycle holds CE low with the other inputs at the
    // values given, and a reset cycle holds RST_N low as well.
    task automatic cycle(input operation_t kind, input logic [5:0] where = '0,
                         input logic [3:0] value = '0, input logic enable = 1'b0);
        @(negedge CLK);
        next_operation = kind;
        next_address   = where;
        next_data      = value;
        RST_N = (kind != RESET);
        CE    = (kind == READ || kind == WRITE);
        WE    = (kind == WRITE) || ((kind == IDLE || kind == RESET) && enable);
        A     = where;
        D     = value;
    endtask

    function automatic logic [3:0] pattern(input int word);
        return 4'(word * 7 + 3) ^ 4'(word >> 4);
    endfunction

    int seed = SEED;

    initial begin
        // reset with an access requested, which must not take place
        #0.5 RST_N = 1'b0;
        repeat (2) cycle(RESET, 6'd21, 4'b1010, 1'b1);
        cycle(IDLE);

        // write, then read, every address
        for (int word = 0; word < 64; word++) cycle(WRITE, 6'(word), pattern(word));
        for (int word = 0; word < 64; word++) cycle(READ, 6'(word));

        // read after write and write after read
        for (int word = 0; word < 64; word += 5) begin
            cycle(WRITE, 6'(word), ~pattern(word));
            cycle(READ, 6'(word));
            cycle(WRITE, 6'(word ^ 6'b000011), 4'(word));
            cycle(READ, 6'(word ^ 6'b000011));
        end

        // idle cycles, then CE low with WE high and other data
        repeat (3) cycle(IDLE);
        for (int word = 0; word < 64; word += 7) cycle(IDLE, 6'(word), 4'b0110, 1'b1);
        for (int word = 0; word < 64; word += 7) cycle(READ, 6'(word));

        // reset between accesses, which keeps the array and Q
        cycle(IDLE);
        cycle(RESET, 6'd9, 4'b1111, 1'b1);
        cycle(IDLE);
        cycle(READ, 6'd9);

        // seeded random cycles
        repeat (RANDOM) begin
            int choice;
            choice = $unsigned($random(seed)) % 10;
            if (choice < 5)
                cycle(READ, 6'($random(seed)));
            else if (choice < 8)
                cycle(WRITE, 6'($random(seed)), 4'($random(seed)));
            else
                cycle(IDLE, 6'($random(seed)), 4'($random(seed)), 1'($random(seed)));
        end

        // every address once more
        for (int word = 0; word < 64; word++) cycle(READ, 6'(word));
        cycle(IDLE);
        @(negedge CLK);

        $display("cycles = %0d", cycles);
        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $finish;
    end

endmodule
