module kept_case (input logic a, output logic [1:0] y, output logic z);
    (* keep *) sg13g2_inv_4 top_driver (.Y(z), .A(a));
    sg13g2_buf_1 free_buffer (.X(), .A(a));
    for (genvar i = 0; i < 2; i++) begin : lanes
        (* keep *) sg13g2_buf_2 lane_driver (.X(y[i]), .A(a));
    end
    (* keep *) sg13g2_nand2_1 last_gate (.Y(), .A(a), .B(z));
endmodule
