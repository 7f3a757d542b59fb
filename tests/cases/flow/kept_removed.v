module kept_case (a, y, z);
 sg13g2_inv_4 top_driver (.A(a),
    .Y(z));
 sg13g2_buf_2 \lanes[0].lane_driver  (.A(a),
    .X(y[0]));
 sg13g2_buf_2 \lanes[1].lane_driver  (.A(a),
    .X(y[1]));
endmodule
