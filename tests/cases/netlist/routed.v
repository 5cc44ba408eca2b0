module tiny (a,
    y,
    b);
 input a;
 output [1:0] y;
 input b;

 wire net1;

 sky130_fd_sc_hd__inv_1 \y[0]$_INV_  (.A(a),
    .Y(y[0]));
 sky130_fd_sc_hd__nand2_1 _2_ (.A(a),
    .B(b),
    .Y(y[1]));
 sky130_fd_sc_hd__dlxtn_1 latch (.D(a),
    .GATE_N(b),
    .Q());
endmodule
