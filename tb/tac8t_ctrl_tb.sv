`timescale 1ns/1ps

module tac8t_ctrl_tb #(
    parameter int ADDR_BITS = 4
);

  localparam int CYCLES = 20000;
  localparam int OPEN_NS = 10;    // high phase of OPEN, CLK low
  localparam int CLOSED_NS = 15;  // low phase of OPEN, CLK high
  localparam int SHOWN = 10;      // mismatches printed in full

  logic        open, rst_n, men, wen;
  logic [ADDR_BITS-1:0] addr;
  logic [15:0] din;
  logic        men_q, read_q, write_q;
  logic [ADDR_BITS-1:0] addr_q;
  logic [15:0] din_q;

  int checks = 0;
  int failures = 0;
  int read_cycles = 0;
  int write_cycles = 0;
  int reset_cycles = 0;
  int seed = 32'h7ac8_0001;

  // REFERENCE MODEL
  logic        model_men, model_wen;
  logic [ADDR_BITS-1:0] model_addr;
  logic [15:0] model_din;

  tac8t_ctrl #(.ADDR_BITS(ADDR_BITS)) dut (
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

  task automatic expect_outputs(input string what, input logic exp_men, input logic exp_wen,
                                input logic [ADDR_BITS-1:0] exp_addr, input logic [15:0] exp_din);
    logic exp_read, exp_write;
    exp_read  = exp_men & ~exp_wen;
    exp_write = exp_men & exp_wen;
    checks++;
    if (men_q !== exp_men || read_q !== exp_read || write_q !== exp_write ||
        addr_q !== exp_addr || din_q !== exp_din) begin
      failures++;
      if (failures <= SHOWN)
        $display("MISMATCH %s at %0t ns: men_q %b read_q %b write_q %b addr_q %h din_q %h, expected %b %b %b %h %h",
                 what, $time, men_q, read_q, write_q, addr_q, din_q,
                 exp_men, exp_read, exp_write, exp_addr, exp_din);
    end
  endtask

  // Inputs settle 0.5 ns before every check, so no check sits on an input edge.
  task automatic settle;
    #0.5;
  endtask

  task automatic drive(input logic new_rst_n, input logic new_men, input logic new_wen,
                       input logic [ADDR_BITS-1:0] new_addr, input logic [15:0] new_din);
    rst_n = new_rst_n;
    men   = new_men;
    wen   = new_wen;
    addr  = new_addr;
    din   = new_din;
  endtask

  task automatic follow_model;
    if (open) begin
      model_men  = men & rst_n;
      model_wen  = wen;
      model_addr = addr;
      model_din  = din;
    end
  endtask

  task automatic check_model(input string what);
    follow_model();
    expect_outputs(what, model_men, model_wen, model_addr, model_din);
  endtask

  // One macro cycle with random input changes at whole nanoseconds inside each phase
  task automatic random_cycle;
    open = 1'b1;
    settle();
    check_model("random, OPEN rose");
    #0.5;
    for (int step = 1; step < OPEN_NS; step++) begin
      random_step();
      settle();
      check_model("random, OPEN high");
      #0.5;
    end

    open = 1'b0;
    settle();
    check_model("random, OPEN fell");
    if (read_q === 1'b1) read_cycles++;
    if (write_q === 1'b1) write_cycles++;
    if (rst_n === 1'b0) reset_cycles++;
    #0.5;
    for (int step = 1; step < CLOSED_NS; step++) begin
      random_step();
      settle();
      check_model("random, OPEN low");
      #0.5;
    end
  endtask

  // RST_N falls about once in sixteen cycles and is held for about a cycle, so that
  // accesses dominate
  task automatic random_step;
    int pick;
    pick = $unsigned($random(seed)) % 8;
    if (pick == 0) men = $random(seed);
    if (pick == 1) wen = $random(seed);
    if (pick == 2) addr = $random(seed);
    if (pick == 3) din = $random(seed);
    if (pick == 4) begin
      men  = $random(seed);
      wen  = $random(seed);
      addr = $random(seed);
      din  = $random(seed);
    end

    if (rst_n) begin
      if ($unsigned($random(seed)) % 384 == 0) rst_n = 1'b0;
    end else if ($unsigned($random(seed)) % 24 == 0)
      rst_n = 1'b1;
  endtask

  initial begin
    logic [15:0] pattern;

    open = 1'b0;
    drive(1'b1, 1'b0, 1'b0, 4'h0, 16'h0000);
    #1;

    // LATCHES FOLLOW WHILE OPEN
    open = 1'b1;
    for (int index = 0; index < 16; index++) begin
      pattern = 16'h1 << index;
      drive(1'b1, index[0], index[1], index[ADDR_BITS-1:0], pattern ^ {16{index[2]}});
      settle();
      expect_outputs("follow while open", index[0], index[1], index[ADDR_BITS-1:0], pattern ^ {16{index[2]}});
      #0.5;
    end

    // LATCHES HOLD WHILE CLOSED
    drive(1'b1, 1'b1, 1'b0, 4'h5, 16'hA5C3);
    settle();
    open = 1'b0;
    settle();
    expect_outputs("hold, OPEN fell", 1'b1, 1'b0, 4'h5, 16'hA5C3);
    for (int index = 0; index < 16; index++) begin
      drive(1'b1, index[0], ~index[1], ~index[ADDR_BITS-1:0], ~16'hA5C3 ^ (16'h1 << index));
      settle();
      expect_outputs("hold while closed", 1'b1, 1'b0, 4'h5, 16'hA5C3);
      #0.5;
    end
    drive(1'b1, 1'b1, 1'b1, 4'hA, 16'h5A3C);
    settle();
    expect_outputs("hold while closed", 1'b1, 1'b0, 4'h5, 16'hA5C3);
    open = 1'b1;
    settle();
    expect_outputs("open after hold", 1'b1, 1'b1, 4'hA, 16'h5A3C);

    // RESET TAKES EFFECT IN THE NEXT OPEN PHASE
    drive(1'b1, 1'b1, 1'b0, 4'h3, 16'h00FF);
    settle();
    open = 1'b0;
    settle();
    rst_n = 1'b0;
    settle();
    expect_outputs("reset in a closed read", 1'b1, 1'b0, 4'h3, 16'h00FF);
    wen = 1'b1;
    settle();
    expect_outputs("reset in a closed read", 1'b1, 1'b0, 4'h3, 16'h00FF);
    open = 1'b1;
    settle();
    expect_outputs("reset, OPEN rose", 1'b0, 1'b1, 4'h3, 16'h00FF);
    open = 1'b0;
    settle();
    rst_n = 1'b1;
    settle();
    expect_outputs("reset released while closed", 1'b0, 1'b1, 4'h3, 16'h00FF);
    open = 1'b1;
    settle();
    expect_outputs("reset released, OPEN rose", 1'b1, 1'b1, 4'h3, 16'h00FF);

    drive(1'b1, 1'b1, 1'b1, 4'hC, 16'hF00F);
    settle();
    open = 1'b0;
    settle();
    rst_n = 1'b0;
    settle();
    expect_outputs("reset in a closed write", 1'b1, 1'b1, 4'hC, 16'hF00F);
    open = 1'b1;
    settle();
    expect_outputs("reset after a write, OPEN rose", 1'b0, 1'b1, 4'hC, 16'hF00F);

    // READ AND WRITE LEVELS
    for (int combination = 0; combination < 8; combination++) begin
      open = 1'b1;
      drive(combination[2], combination[0], combination[1], combination[ADDR_BITS-1:0], {4{combination[3:0]}});
      settle();
      expect_outputs("levels, OPEN high", combination[0] & combination[2], combination[1],
                     combination[ADDR_BITS-1:0], {4{combination[3:0]}});
      open = 1'b0;
      settle();
      drive(~combination[2], ~combination[0], ~combination[1], {ADDR_BITS{1'b1}}, 16'hFFFF);
      settle();
      expect_outputs("levels, OPEN low", combination[0] & combination[2], combination[1],
                     combination[ADDR_BITS-1:0], {4{combination[3:0]}});
      #0.5;
    end

    // RANDOM CYCLES AGAINST THE MODEL
    open = 1'b1;
    drive(1'b1, 1'b0, 1'b0, 4'h0, 16'h0000);
    settle();
    check_model("random start");
    #0.5;
    for (int cycle = 0; cycle < CYCLES; cycle++)
      random_cycle();

    $display("cycles = %0d", CYCLES);
    $display("read_cycles = %0d", read_cycles);
    $display("write_cycles = %0d", write_cycles);
    $display("reset_cycles = %0d", reset_cycles);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
