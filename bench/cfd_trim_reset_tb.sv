// Reset test of cfd_trim: no output may be unknown or floating once TEST and KEEP have been low.
`timescale 1ns / 1ps

module cfd_trim_reset_tb;

  localparam real PERIOD = 100.0;

  // Two copies start with every register and input unknown. TEST rises on the first before
  // any clock edge, and on the second after clocks with TEST low. KEEP rises on the first
  // before its first search and on the second after a search with KEEP low, and ARM is
  // unknown or toggling on both while TEST is low.
  logic       clk_first, clk_second, test_first, test_second;
  logic       keep_first, keep_second, arm_first, arm_second;
  logic [5:0] trim;
  wire  [5:0] code_first, code_second;
  wire        rnd_first, rnd_second, wadj_first, wadj_second, sdo_first, sdo_second;
  wire        zc_first, zc_second;

  cfd_trim first (
    .CLK (clk_first), .TEST (test_first), .KEEP (keep_first), .ZC (zc_first), .ARM (arm_first),
    .TRIM (trim),
    .CODE (code_first), .RND (rnd_first), .WADJ (wadj_first), .SDO (sdo_first)
  );

  cfd_trim second (
    .CLK (clk_second), .TEST (test_second), .KEEP (keep_second), .ZC (zc_second), .ARM (arm_second),
    .TRIM (trim),
    .CODE (code_second), .RND (rnd_second), .WADJ (wadj_second), .SDO (sdo_second)
  );

  // COMPARATOR STAND-INS
  // Balance in tenths of a half LSB, for chips whose balance points lie at codes 20.6
  // (first) and 43.4 (second). An unknown code or RND makes ZC unknown.
  wire signed [11:0] balance_first  = 20 * $signed({6'b0, code_first})
                                      - 10 * $signed({11'b0, rnd_first}) - 12'sd412;
  wire signed [11:0] balance_second = 20 * $signed({6'b0, code_second})
                                      - 10 * $signed({11'b0, rnd_second}) - 12'sd868;

  assign zc_first  = balance_first > 0;
  assign zc_second = balance_second > 0;

  // UNKNOWN AND FLOATING OUTPUTS
  // Outputs are checked every 0.5 ns, at times when no input moves, and 0.1 ns after every
  // change, from the moment that TEST and KEEP are both low on that copy.
  logic armed_first = 1'b0, armed_second = 1'b0;
  int   unknowns = 0, failures = 0;

  task automatic check(input string name, input logic armed, input logic [8:0] outputs);
    if (armed && $isunknown(outputs)) begin
      unknowns++;
      if (unknowns <= 10)
        $display("unknown output on %s at %0.2f ns: CODE RND WADJ SDO = %b", name, $realtime, outputs);
    end
  endtask

  always @(code_first or rnd_first or wadj_first or sdo_first)
    #0.1 check("first", armed_first, {code_first, rnd_first, wadj_first, sdo_first});
  always @(code_second or rnd_second or wadj_second or sdo_second)
    #0.1 check("second", armed_second, {code_second, rnd_second, wadj_second, sdo_second});

  // WADJ must be low whenever TEST is high and high whenever it is low
  task automatic check_mode(input string name, input logic armed, input logic test, input logic wadj);
    if (armed && !$isunknown(test) && wadj !== !test) begin
      failures++;
      if (failures <= 10)
        $display("WADJ %b with TEST %b on %s at %0.2f ns", wadj, test, name, $realtime);
    end
  endtask

  initial begin
    #0.25;
    forever begin
      check("first", armed_first, {code_first, rnd_first, wadj_first, sdo_first});
      check("second", armed_second, {code_second, rnd_second, wadj_second, sdo_second});
      check_mode("first", armed_first, test_first, wadj_first);
      check_mode("second", armed_second, test_second, wadj_second);
      #0.5;
    end
  end

  // CLOCK GATE
  // No flop but the ARM catcher's toggle may see a rising clock edge while TEST is low
  task automatic check_gate(input string name, input logic armed, input logic test);
    if (armed && test === 1'b0) begin
      failures++;
      if (failures <= 10)
        $display("gated clock rose with TEST low on %s at %0.2f ns", name, $realtime);
    end
  endtask

  always @(posedge first.clock) check_gate("first", armed_first, test_first);
  always @(posedge second.clock) check_gate("second", armed_second, test_second);

  // CODE WITH TEST LOW
  task automatic check_code(input string name, input logic [5:0] code, input int expected,
                            input string what);
    if (code !== expected[5:0]) begin
      failures++;
      $display("%s: CODE %b %s, expected %0d, at %0.2f ns", name, code, what, expected, $realtime);
    end
  endtask

  // ARM unknown, then toggling, then unknown again, while TEST is low
  task automatic scramble_arm(input int copy, input int cycles);
    if (copy == 0) arm_first = 1'bx; else arm_second = 1'bx;
    #23;
    repeat (cycles) begin
      #7  if (copy == 0) arm_first = 1'b1; else arm_second = 1'b1;
      #11 if (copy == 0) arm_first = 1'b0; else arm_second = 1'b0;
    end
    #5  if (copy == 0) arm_first = 1'bx; else arm_second = 1'bx;
    #13 if (copy == 0) arm_first = 1'b0; else arm_second = 1'b0;
  endtask

  // SERIAL READOUT
  // SDO is sampled on falling CLK edges as the tester does: a start bit, then six bits.
  task automatic read_code(input int copy, input int expected, input int cycles);
    int         count;
    logic       started, bit_value;
    logic [5:0] shifted;
    count   = 0;
    started = 1'b0;
    shifted = '0;
    repeat (cycles) begin
      if (copy == 0) begin
        @(negedge clk_first);
        bit_value = sdo_first;
      end else begin
        @(negedge clk_second);
        bit_value = sdo_second;
      end
      if (started) begin
        shifted = {shifted[4:0], bit_value};
        count++;
        if (count == 6) break;
      end else if (bit_value === 1'b1) begin
        started = 1'b1;
      end
    end
    if (count != 6 || shifted !== expected[5:0]) begin
      failures++;
      $display("copy %0d: shifted %b after %0d bits, expected %0d", copy, shifted, count, expected);
    end
  endtask

  // CLOCKS
  task automatic run_clock(input int copy, input int cycles);
    repeat (cycles) begin
      #(PERIOD / 2);
      if (copy == 0) clk_first = 1'b1; else clk_second = 1'b1;
      #(PERIOD / 2);
      if (copy == 0) clk_first = 1'b0; else clk_second = 1'b0;
    end
  endtask

  // FIRST COPY: TEST RISES BEFORE ANY CLOCK EDGE
  initial begin
    keep_first = 1'bx;
    arm_first  = 1'bx;
    #10 trim = 6'd45;
    clk_first  = 1'b0;
    test_first = 1'b0;
    keep_first = 1'b0;
    #0.1 armed_first = 1'b1;
    fork
      scramble_arm(0, 5);
      #60 keep_first = 1'b1;
    join
    #80 check_code("first", code_first, 45, "with KEEP high before any search");
    if (code_first !== 6'd45 || rnd_first !== 1'b0 || wadj_first !== 1'b1 || sdo_first !== 1'b0) begin
      failures++;
      $display("first: fused path wrong with no clock: CODE %b WADJ %b", code_first, wadj_first);
    end
    test_first = 1'b1;
    #30;
    fork
      run_clock(0, 48);
      read_code(0, 21, 48);
    join
    test_first = 1'b0;
    #20 check_code("first", code_first, 21, "kept after the search");

    // TEST DROPPED IN THE MIDDLE OF A SEARCH, THEN A NEW ONE
    test_first = 1'b1;
    run_clock(0, 12);
    #20 test_first = 1'b0;
    #10;
    if (code_first !== 6'd45 || rnd_first !== 1'b0) begin
      failures++;
      $display("first: CODE %b RND %b after TEST dropped", code_first, rnd_first);
    end
    #20 test_first = 1'b1;
    fork
      run_clock(0, 48);
      read_code(0, 21, 48);
    join
    test_first = 1'b0;
    #20 check_code("first", code_first, 21, "kept after the second search");
    keep_first = 1'b0;
    #20 check_code("first", code_first, 45, "after KEEP fell");
  end

  // SECOND COPY: CLOCKS WITH TEST LOW, THEN A SEARCH
  // KEEP comes out of its unknown state 40 ns after TEST, while ARM is already moving.
  initial begin
    keep_second = 1'bx;
    arm_second  = 1'bx;
    #10 clk_second = 1'b0;
    test_second = 1'b0;
    fork
      run_clock(1, 5);
      scramble_arm(1, 20);
      #40 keep_second = 1'b0;
    join
    #7 test_second = 1'b1;
    fork
      run_clock(1, 48);
      read_code(1, 43, 48);
    join
    #3 test_second = 1'b0;
    #20 keep_second = 1'b1;
    fork
      run_clock(1, 3);
      scramble_arm(1, 12);
    join
    check_code("second", code_second, 45, "with KEEP raised after a search with KEEP low");
  end

  initial begin
    wait (keep_second === 1'b0);
    #0.1 armed_second = 1'b1;
  end

  initial begin
    #20000;
    $display("unknowns = %0d", unknowns);
    $display("reset_failures = %0d", failures);
    $display("reset test done");
    $finish;
  end

endmodule
