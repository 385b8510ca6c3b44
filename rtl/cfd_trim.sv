// Successive-approximation offset trim of the zero-crossing comparator, with serial readout.
module cfd_trim (
  input  logic       CLK,
  input  logic       TEST,
  input  logic       ZC,
  input  logic [5:0] TRIM,
  output logic [5:0] CODE,
  output logic       RND,
  output logic       SDO
);

  typedef enum logic [1:0] {IDLE, SEARCH, SHIFT, DONE} state_t;

  logic       test_meta, test_sync;
  logic       zc_meta;
  state_t     state;
  logic [2:0] bit_index;
  logic [1:0] phase;
  logic [5:0] code_reg;
  logic       rnd_reg, sdo_reg;

  // TEST SYNCHRONISER
  always_ff @(posedge CLK or negedge TEST)
    if (!TEST) begin
      test_meta <= 1'b0;
      test_sync <= 1'b0;
    end else begin
      test_meta <= 1'b1;
      test_sync <= test_meta;
    end

  // SEARCH AND SHIFT-OUT
  // The trial bit itself is the second ZC synchroniser stage. zc_meta takes ZC
  // two edges after the trial code was set, which leaves the chain more than a
  // whole period to settle and still fits each bit into three cycles.
  always_ff @(posedge CLK or negedge test_sync)
    if (!test_sync) begin
      zc_meta   <= 1'b0;
      state     <= IDLE;
      bit_index <= 3'd0;
      phase     <= 2'd0;
      code_reg  <= 6'd0;
      rnd_reg   <= 1'b0;
      sdo_reg   <= 1'b0;
    end else begin
      zc_meta <= ZC;
      case (state)
        IDLE: begin
          state       <= SEARCH;
          bit_index   <= 3'd5;
          phase       <= 2'd0;
          code_reg[5] <= 1'b1;
          rnd_reg     <= 1'b1;
        end

        SEARCH:
          if (phase != 2'd2) begin
            phase <= phase + 2'd1;
          end else begin
            code_reg[bit_index] <= !zc_meta;
            phase               <= 2'd0;
            if (bit_index != 3'd0) begin
              code_reg[bit_index - 3'd1] <= 1'b1;
              bit_index                  <= bit_index - 3'd1;
            end else begin
              state     <= SHIFT;
              bit_index <= 3'd5;
              rnd_reg   <= 1'b0;
              sdo_reg   <= 1'b1;
            end
          end

        SHIFT: begin
          sdo_reg <= code_reg[bit_index];
          if (bit_index != 3'd0)
            bit_index <= bit_index - 3'd1;
          else
            state <= DONE;
        end

        DONE:
          sdo_reg <= 1'b0;
      endcase
    end

  // OUTPUTS
  // Every output is defined by TEST low alone, before any clock has run.
  assign CODE = TEST ? code_reg : TRIM;
  assign RND  = TEST & rnd_reg;
  assign SDO  = TEST & sdo_reg;

endmodule
