// Control latches of tac8t, transparent while OPEN is high. ADDR_BITS is 4 for the 16-word
// macro and 6 for the 64-word variant tac8t_64.
`timescale 1ns/1ps

module tac8t_ctrl #(
    parameter int ADDR_BITS = 4
) (
    input  logic        open,
    input  logic        rst_n,
    input  logic        men,
    input  logic        wen,
    input  logic [ADDR_BITS-1:0] addr,
    input  logic [15:0] din,
    output logic        men_q,
    output logic        read_q,
    output logic        write_q,
    output logic [ADDR_BITS-1:0] addr_q,
    output logic [15:0] din_q
);

  logic wen_q;

  // Reset is gated into MEN ahead of its latch, so it only takes effect in the
  // next open phase and never cuts an access short.
  always_latch begin
    if (open) begin
      men_q  <= men & rst_n;
      wen_q  <= wen;
      addr_q <= addr;
      din_q  <= din;
    end
  end

  // ACCESS LEVELS
  assign read_q  = men_q & ~wen_q;
  assign write_q = men_q & wen_q;

endmodule
