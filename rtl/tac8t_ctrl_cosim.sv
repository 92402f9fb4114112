// d_cosim wrapper of tac8t_ctrl with one input and one output vector.
`timescale 1ns/1ps

module tac8t_ctrl_cosim (
    input  logic [23:0] in_vec,
    output logic [22:0] out_vec
);

  // Unpacked here because Icarus warns about constant bit selects inside
  // always_latch.
  logic        open, rst_n, men, wen;
  logic [3:0]  addr;
  logic [15:0] din;
  logic        men_q, read_q, write_q;
  logic [3:0]  addr_q;
  logic [15:0] din_q;

  assign {open, rst_n, men, wen, addr, din} = in_vec;

  tac8t_ctrl ctrl (
      .open   (open),
      .rst_n  (rst_n),
      .men    (men),
      .wen    (wen),
      .addr   (addr),
      .din    (din),
      .men_q  (men_q),
      .read_q (read_q),
      .write_q(write_q),
      .addr_q (addr_q),
      .din_q  (din_q)
  );

  assign out_vec = {men_q, read_q, write_q, addr_q, din_q};

endmodule
