// A small gate netlist of the control with 4 address bits, in the form of the flow's
// routed netlist (OpenROAD write_verilog), for tests/test_gates_to_spice.py.
module tac8t_ctrl (men,
    men_q,
    open,
    read_q,
    rst_n,
    wen,
    write_q,
    addr,
    addr_q,
    din,
    din_q);
 input men;
 output men_q;
 input open;
 output read_q;
 input rst_n;
 input wen;
 output write_q;
 input [3:0] addr;
 output [3:0] addr_q;
 input [15:0] din;
 output [15:0] din_q;

 wire _0_;
 wire net1;
 wire wen_q;

 sg13g2_and2_1 _1_ (.A(men),
    .B(rst_n),
    .X(_0_));
 sg13g2_nor2b_2 _2_ (.A(wen_q),
    .B_N(men_q),
    .Y(read_q));
 sg13g2_and2_1 _3_ (.A(wen_q),
    .B(men_q),
    .X(write_q));
 sg13g2_buf_1 input1 (.A(wen),
    .X(net1));
 sg13g2_dlhq_1 \men_q$_DLATCH_P_  (.D(_0_),
    .GATE(open),
    .Q(men_q));
 sg13g2_dlhq_1 \wen_q$_DLATCH_P_  (.D(net1),
    .GATE(open),
    .Q(wen_q));
 sg13g2_dlhq_1 \addr_q[0]$_DLATCH_P_  (.D(addr[0]),
    .GATE(open),
    .Q(addr_q[0]));
 sg13g2_dlhq_1 \addr_q[1]$_DLATCH_P_  (.D(addr[1]),
    .GATE(open),
    .Q(addr_q[1]));
 sg13g2_dlhq_1 \addr_q[2]$_DLATCH_P_  (.D(addr[2]),
    .GATE(open),
    .Q(addr_q[2]));
 sg13g2_dlhq_1 \addr_q[3]$_DLATCH_P_  (.D(addr[3]),
    .GATE(open),
    .Q(addr_q[3]));
 sg13g2_dlhq_1 \din_q[0]$_DLATCH_P_  (.D(din[0]),
    .GATE(open),
    .Q(din_q[0]));
 sg13g2_dlhq_1 \din_q[1]$_DLATCH_P_  (.D(din[1]),
    .GATE(open),
    .Q(din_q[1]));
 sg13g2_dlhq_1 \din_q[2]$_DLATCH_P_  (.D(din[2]),
    .GATE(open),
    .Q(din_q[2]));
 sg13g2_dlhq_1 \din_q[3]$_DLATCH_P_  (.D(din[3]),
    .GATE(open),
    .Q(din_q[3]));
 sg13g2_dlhq_1 \din_q[4]$_DLATCH_P_  (.D(din[4]),
    .GATE(open),
    .Q(din_q[4]));
 sg13g2_dlhq_1 \din_q[5]$_DLATCH_P_  (.D(din[5]),
    .GATE(open),
    .Q(din_q[5]));
 sg13g2_dlhq_1 \din_q[6]$_DLATCH_P_  (.D(din[6]),
    .GATE(open),
    .Q(din_q[6]));
 sg13g2_dlhq_1 \din_q[7]$_DLATCH_P_  (.D(din[7]),
    .GATE(open),
    .Q(din_q[7]));
 sg13g2_dlhq_1 \din_q[8]$_DLATCH_P_  (.D(din[8]),
    .GATE(open),
    .Q(din_q[8]));
 sg13g2_dlhq_1 \din_q[9]$_DLATCH_P_  (.D(din[9]),
    .GATE(open),
    .Q(din_q[9]));
 sg13g2_dlhq_1 \din_q[10]$_DLATCH_P_  (.D(din[10]),
    .GATE(open),
    .Q(din_q[10]));
 sg13g2_dlhq_1 \din_q[11]$_DLATCH_P_  (.D(din[11]),
    .GATE(open),
    .Q(din_q[11]));
 sg13g2_dlhq_1 \din_q[12]$_DLATCH_P_  (.D(din[12]),
    .GATE(open),
    .Q(din_q[12]));
 sg13g2_dlhq_1 \din_q[13]$_DLATCH_P_  (.D(din[13]),
    .GATE(open),
    .Q(din_q[13]));
 sg13g2_dlhq_1 \din_q[14]$_DLATCH_P_  (.D(din[14]),
    .GATE(open),
    .Q(din_q[14]));
 sg13g2_dlhq_1 \din_q[15]$_DLATCH_P_  (.D(din[15]),
    .GATE(open),
    .Q(din_q[15]));
 sg13g2_fill_1 FILLER_0_0 ();
 sg13g2_fill_2 FILLER_0_1 ();
endmodule
