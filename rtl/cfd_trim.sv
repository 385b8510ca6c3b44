// Successive-approximation offset trim of the zero-crossing comparator, with serial readout.
module cfd_trim (
  input  logic       CLK,
  input  logic       TEST,
  input  logic       KEEP,
  input  logic       ZC,
  input  logic       ARM,
  input  logic [5:0] TRIM,
  output logic [5:0] CODE,
  output logic       RND,
  output logic       WADJ,
  output logic       SDO
);

  // With 50 uV rms at the comparator input and a code step of 0.125 mV, one ZC sample a
  // bit leaves about 12 % of chips beyond 0.094 mV. The threshold of bit k lies near a
  // chip's balance point on one chip in 2^k, so the low bits take a majority of several
  // samples: five for bits 1 and 0, three for bits 3 and 2, one for bits 5 and 4. Each
  // added sample costs one cycle, and the MSB trial held from reset gives two back, so
  // the sequence takes 37 cycles (3.7 us at 10 MHz).
  localparam int MOST_SAMPLES = 5;
  localparam int VOTE_WIDTH   = $clog2(MOST_SAMPLES + 1);
  localparam int PHASE_WIDTH  = $clog2(MOST_SAMPLES + 2);

  localparam logic [PHASE_WIDTH-1:0] FIRST_SAMPLE = PHASE_WIDTH'(2);

  typedef enum logic [1:0] {SEARCH, SHIFT, DONE} state_t;

  // odd sample counts only
  function automatic logic [2:0] samples_of(logic [2:0] index);
    case (index)
      3'd0, 3'd1: return 3'd5;
      3'd2, 3'd3: return 3'd3;
      default:    return 3'd1;
    endcase
  endfunction

  logic                   test_meta, test_sync;
  logic                   zc_meta;
  state_t                 state;
  logic [2:0]             bit_index;
  logic [PHASE_WIDTH-1:0] phase;
  logic [VOTE_WIDTH-1:0]  votes;     // high samples of the current bit so far
  logic [5:0]             code_reg;
  logic                   rnd_reg, sdo_reg;
  logic [5:0]             kept_reg;
  logic                   kept_valid;
  logic                   arm_toggle, arm_meta, arm_sync, arm_seen;
  logic                   restart, completing;

  // CLOCK GATE
  // Every flop but the ARM catcher's toggle is clocked through the kit's integrated clock
  // gate with TEST as its enable, so normal operation and a kept code run with the clock
  // tree still. Its latch follows TEST while CLK is low, so the first rising CLK edge after
  // TEST rises passes, as it did before the gate, and none passes once TEST is low.
  logic clock;

  sky130_fd_sc_hd__dlclkp_1 clock_gate (.CLK(CLK), .GATE(TEST), .GCLK(clock));

  // TEST SYNCHRONISER
  always_ff @(posedge clock or negedge TEST)
    if (!TEST) begin
      test_meta <= 1'b0;
      test_sync <= 1'b0;
    end else begin
      test_meta <= 1'b1;
      test_sync <= test_meta;
    end

  // ARM CATCHER
  // An ARM pulse is far shorter than a clock period, so each rising edge toggles a flag
  // that the clock domain samples, and a change of the sampled flag restarts the search.
  always_ff @(posedge ARM or negedge TEST)
    if (!TEST)
      arm_toggle <= 1'b0;
    else
      arm_toggle <= ~arm_toggle;

  always_ff @(posedge clock or negedge TEST)
    if (!TEST) begin
      arm_meta <= 1'b0;
      arm_sync <= 1'b0;
      arm_seen <= 1'b0;
    end else begin
      arm_meta <= arm_toggle;
      arm_sync <= arm_meta;
      arm_seen <= arm_sync;
    end

  assign restart = arm_sync != arm_seen;

  // DECISION OF THE CURRENT BIT
  // Phase 0 lets the chain settle after the trial, phase 1 takes the first sample into
  // zc_meta, and the bit is decided once zc_meta holds its last sample.
  logic [2:0]            samples;
  logic                  last_sample, keep;
  logic [VOTE_WIDTH-1:0] highs;

  assign samples     = samples_of(bit_index);
  assign last_sample = phase == PHASE_WIDTH'(samples) + PHASE_WIDTH'(1);
  assign highs       = votes + VOTE_WIDTH'(zc_meta);
  assign keep        = highs <= VOTE_WIDTH'(samples >> 1);

  // SEARCH AND SHIFT-OUT
  // The reset state already holds the MSB trial with RND, so the chain settles on it while
  // TEST passes the synchroniser, and the first edge after the release samples ZC.
  always_ff @(posedge clock or negedge test_sync)
    if (!test_sync) begin
      zc_meta   <= 1'b0;
      state     <= SEARCH;
      bit_index <= 3'd5;
      phase     <= PHASE_WIDTH'(1);
      votes     <= '0;
      code_reg  <= 6'b100000;
      rnd_reg   <= 1'b1;
      sdo_reg   <= 1'b0;
    end else if (restart) begin
      // The MSB trial again, from phase 0, so that its sample comes two periods after the
      // trial as for every other bit. The reset state can start at phase 1 only because
      // the synchroniser holds the trial for two edges first.
      zc_meta   <= 1'b0;
      state     <= SEARCH;
      bit_index <= 3'd5;
      phase     <= '0;
      votes     <= '0;
      code_reg  <= 6'b100000;
      rnd_reg   <= 1'b1;
      sdo_reg   <= 1'b0;
    end else begin
      zc_meta <= ZC;
      case (state)
        SEARCH:
          if (phase < FIRST_SAMPLE) begin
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

  // KEPT CODE
  // A search clears the valid flag on every edge from its first sample until it decides its
  // last bit, so a search that TEST cuts short or ARM restarts keeps nothing, and a TEST pulse
  // that ends before the first sample leaves the kept code.
  assign completing = state == SEARCH && last_sample && bit_index == 3'd0;

  always_ff @(posedge clock or negedge KEEP)
    if (!KEEP) begin
      kept_reg   <= 6'b0;
      kept_valid <= 1'b0;
    end else if (test_sync && (restart || state == SEARCH)) begin
      kept_valid <= !restart && completing;
      if (!restart && completing)
        kept_reg <= {code_reg[5:1], keep};
    end

  // OUTPUTS
  // Every output is defined by TEST and KEEP low alone, before any clock has run.
  assign CODE = TEST ? code_reg : (KEEP && kept_valid ? kept_reg : TRIM);
  assign RND  = TEST & rnd_reg;
  assign SDO  = TEST & sdo_reg;

  // The walk adjustment is off in test mode, so the search still ends on the nearest code
  assign WADJ = ~TEST;

endmodule
