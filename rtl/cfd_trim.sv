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

  // With 50 uV rms at the comparator input, one ZC sample a bit leaves about 8 % of chips
  // beyond 0.094 mV. Bits 1 and 0 make three quarters of those errors, because the threshold
  // of bit k lies near a chip's balance point on one chip in 2^k, so each of them is decided
  // by a majority of three samples. That costs four cycles, and starting the MSB trial from
  // reset gives two back, so the sequence takes 29 cycles and still fits the tester's
  // window. More samples need a longer window.
  localparam int MAJORITY_BITS    = 2;   // bits below this index take a majority
  localparam int MAJORITY_SAMPLES = 3;   // odd
  localparam int VOTE_WIDTH       = $clog2(MAJORITY_SAMPLES + 1);
  localparam int PHASE_WIDTH      = $clog2(MAJORITY_SAMPLES + 2);

  localparam logic [2:0]             FIRST_SINGLE  = 3'(MAJORITY_BITS);
  localparam logic [PHASE_WIDTH-1:0] LAST_SINGLE   = PHASE_WIDTH'(2);
  localparam logic [PHASE_WIDTH-1:0] LAST_MAJORITY = PHASE_WIDTH'(MAJORITY_SAMPLES + 1);
  localparam logic [VOTE_WIDTH-1:0]  MINORITY      = VOTE_WIDTH'((MAJORITY_SAMPLES - 1) / 2);

  typedef enum logic [1:0] {SEARCH, SHIFT, DONE} state_t;

  logic                   test_meta, test_sync;
  logic                   zc_meta;
  state_t                 state;
  logic [2:0]             bit_index;
  logic [PHASE_WIDTH-1:0] phase;
  logic [VOTE_WIDTH-1:0]  votes;     // high samples of the current bit so far
  logic [5:0]             code_reg;
  logic                   rnd_reg, sdo_reg;

  // TEST SYNCHRONISER
  always_ff @(posedge CLK or negedge TEST)
    if (!TEST) begin
      test_meta <= 1'b0;
      test_sync <= 1'b0;
    end else begin
      test_meta <= 1'b1;
      test_sync <= test_meta;
    end

  // DECISION OF THE CURRENT BIT
  // Phase 0 lets the chain settle after the trial, phase 1 takes the first sample into
  // zc_meta, and the bit is decided once zc_meta holds its last sample.
  logic                  majority, last_sample, keep;
  logic [VOTE_WIDTH-1:0] highs;

  assign majority    = bit_index < FIRST_SINGLE;
  assign last_sample = phase == (majority ? LAST_MAJORITY : LAST_SINGLE);
  assign highs       = votes + VOTE_WIDTH'(zc_meta);
  assign keep        = majority ? highs <= MINORITY : !zc_meta;

  // SEARCH AND SHIFT-OUT
  // The reset state already holds the MSB trial with RND, so the chain settles on it while
  // TEST passes the synchroniser, and the first edge after the release samples ZC.
  always_ff @(posedge CLK or negedge test_sync)
    if (!test_sync) begin
      zc_meta   <= 1'b0;
      state     <= SEARCH;
      bit_index <= 3'd5;
      phase     <= PHASE_WIDTH'(1);
      votes     <= '0;
      code_reg  <= 6'b100000;
      rnd_reg   <= 1'b1;
      sdo_reg   <= 1'b0;
    end else begin
      zc_meta <= ZC;
      case (state)
        SEARCH:
          if (phase < LAST_SINGLE) begin
            phase <= phase + 1'b1;
          end else if (!last_sample) begin
            votes <= highs;
            phase <= phase + 1'b1;
          end else begin
            code_reg[bit_index] <= keep;
            votes               <= '0;
            phase               <= '0;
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

        default:   // DONE
          sdo_reg <= 1'b0;
      endcase
    end

  // OUTPUTS
  // Every output is defined by TEST low alone, before any clock has run.
  assign CODE = TEST ? code_reg : TRIM;
  assign RND  = TEST & rnd_reg;
  assign SDO  = TEST & sdo_reg;

endmodule
