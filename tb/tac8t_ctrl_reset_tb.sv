`timescale 1ns/1ps

module tac8t_ctrl_reset_tb #(
    parameter int ADDR_BITS = 4
);

  localparam int WIDTH = 19 + ADDR_BITS;  // men_q, read_q, write_q, addr_q, din_q
  localparam int MEN = WIDTH - 1;

  logic        open, rst_n;
  logic        men_known, wen_known;
  logic [ADDR_BITS-1:0] addr_known;
  logic [15:0] din_known;
  logic [WIDTH-1:0] known_pins_q;     // every other pin driven
  logic [WIDTH-1:0] unknown_pins_q;   // WEN, ADDR and DIN still X, MEN high
  logic [WIDTH-1:0] unknown_men_q;    // MEN X as well

  int checks = 0;
  int unknown_outputs = 0;

  tac8t_ctrl #(.ADDR_BITS(ADDR_BITS)) known_pins (
      .open   (open),
      .rst_n  (rst_n),
      .men    (men_known),
      .wen    (wen_known),
      .addr   (addr_known),
      .din    (din_known),
      .men_q  (known_pins_q[MEN]),
      .read_q (known_pins_q[MEN - 1]),
      .write_q(known_pins_q[MEN - 2]),
      .addr_q (known_pins_q[MEN - 3:16]),
      .din_q  (known_pins_q[15:0])
  );

  tac8t_ctrl #(.ADDR_BITS(ADDR_BITS)) unknown_pins (
      .open   (open),
      .rst_n  (rst_n),
      .men    (1'b1),
      .wen    (1'bx),
      .addr   ({ADDR_BITS{1'bx}}),
      .din    (16'bx),
      .men_q  (unknown_pins_q[MEN]),
      .read_q (unknown_pins_q[MEN - 1]),
      .write_q(unknown_pins_q[MEN - 2]),
      .addr_q (unknown_pins_q[MEN - 3:16]),
      .din_q  (unknown_pins_q[15:0])
  );

  tac8t_ctrl #(.ADDR_BITS(ADDR_BITS)) unknown_men (
      .open   (open),
      .rst_n  (rst_n),
      .men    (1'bx),
      .wen    (1'bx),
      .addr   ({ADDR_BITS{1'bx}}),
      .din    (16'bx),
      .men_q  (unknown_men_q[MEN]),
      .read_q (unknown_men_q[MEN - 1]),
      .write_q(unknown_men_q[MEN - 2]),
      .addr_q (unknown_men_q[MEN - 3:16]),
      .din_q  (unknown_men_q[15:0])
  );

  // Every output bit must be known, and the access levels must be idle
  task automatic count_known_pins(input string when);
    for (int bit_index = 0; bit_index < WIDTH; bit_index++) begin
      checks++;
      if ($isunknown(known_pins_q[bit_index]) || (bit_index >= MEN - 2 && known_pins_q[bit_index] !== 1'b0)) begin
        unknown_outputs++;
        $display("UNKNOWN %s: known pins, output bit %0d is %b", when, bit_index, known_pins_q[bit_index]);
      end
    end
  endtask

  // With the data pins X only men_q, read_q and write_q are judged, and they must be 0
  task automatic count_idle(input string when, input string name, input logic [2:0] levels);
    for (int bit_index = 0; bit_index < 3; bit_index++) begin
      checks++;
      if (levels[bit_index] !== 1'b0) begin
        unknown_outputs++;
        $display("UNKNOWN %s: %s, level bit %0d is %b", when, name, bit_index, levels[bit_index]);
      end
    end
  endtask

  task automatic count_all(input string when);
    count_known_pins(when);
    count_idle(when, "WEN, ADDR and DIN X", unknown_pins_q[MEN:MEN - 2]);
    count_idle(when, "MEN, WEN, ADDR and DIN X", unknown_men_q[MEN:MEN - 2]);
  endtask

  initial begin
    // POWER-UP
    open = 1'b0;
    rst_n = 1'b0;
    men_known = 1'b1;
    wen_known = 1'b1;
    addr_known = 4'h9;
    din_known = 16'h3C5A;
    #12.5;

    // ONE OPEN PHASE UNDER RESET
    open = 1'b1;
    #10;
    count_all("end of the open phase");
    open = 1'b0;
    #1;
    count_all("after OPEN fell");

    // Pins move while closed, reset still low
    men_known = 1'b0;
    wen_known = 1'b0;
    addr_known = 4'h6;
    din_known = 16'hC3A5;
    #14;
    count_all("end of the closed phase");

    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
