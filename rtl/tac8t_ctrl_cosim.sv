// d_cosim wrapper of tac8t_ctrl with one input and one output vector.
`timescale 1ns/1ps

module tac8t_ctrl_cosim #(
    parameter int ADDR_BITS = 4,
    localparam int IN_BITS = 20 + ADDR_BITS,
    localparam int OUT_BITS = 19 + ADDR_BITS
) (
    input  logic [IN_BITS-1:0]  in_vec,
    output logic [OUT_BITS-1:0] out_vec
);

  // Unpacked here because Icarus warns about constant bit selects inside
  // always_latch.
  logic        open, rst_n, men, wen;
  logic [ADDR_BITS-1:0] addr;
  logic [15:0] din;
  logic        men_q, read_q, write_q;
  logic [ADDR_BITS-1:0] addr_q;
  logic [15:0] din_q;

  // Each input keeps its last known level while its pin is between 0.3 and
  // 0.7 VDD, where the bridge reports unknown. d_cosim can lose an input
  // change that closely follows one that changed an output, so a pin must
  // reach the logic as one clean edge. The held copy is first taken 1 ps in,
  // because the starting levels arrive with no event.
  logic [IN_BITS-1:0] held;
  logic [IN_BITS-1:0] known;

  initial #0.001 held = in_vec;

  always @(in_vec)
    for (int bit_index = 0; bit_index < IN_BITS; bit_index++)
      if (in_vec[bit_index] === 1'b0 || in_vec[bit_index] === 1'b1)
        held[bit_index] = in_vec[bit_index];

  for (genvar bit_index = 0; bit_index < IN_BITS; bit_index++) begin : filter
    assign known[bit_index] = (in_vec[bit_index] === 1'b0 || in_vec[bit_index] === 1'b1)
                              ? in_vec[bit_index] : held[bit_index];
  end

  assign {open, rst_n, men, wen, addr, din} = known;

  tac8t_ctrl #(.ADDR_BITS(ADDR_BITS)) ctrl (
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
