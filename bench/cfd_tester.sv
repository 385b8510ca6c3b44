// Bench tester that captures the code shifted out on SDO and returns it on TRIM.
module cfd_tester (
  input  logic       CLK,
  input  logic       TEST,
  input  logic       SDO,
  output logic [5:0] TRIM
);

  logic       test_last;
  logic       armed, receiving, captured;
  logic [2:0] count;
  logic [4:0] shift;
  logic [5:0] code;

  // The receiver resets on each rising TEST, seen on a falling CLK edge (Verilator starts every register at zero).
  always_ff @(negedge CLK) begin
    test_last <= TEST;
    if (TEST && !test_last) begin
      armed     <= 1'b1;
      receiving <= 1'b0;
      count     <= 3'd0;
    end else if (armed && !receiving) begin
      receiving <= SDO;
      count     <= 3'd0;
    end else if (receiving) begin
      shift <= {shift[3:0], SDO};
      count <= count + 3'd1;
      if (count == 3'd5) begin
        code      <= {shift[4:0], SDO};
        captured  <= 1'b1;
        armed     <= 1'b0;
        receiving <= 1'b0;
      end
    end
  end

  assign TRIM = captured ? code : 6'd32;

endmodule
