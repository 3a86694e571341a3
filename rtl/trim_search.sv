// Successive-approximation trim search for the gorse-trip comparator.
// A rising start clears the code and turns hysteresis off, waits one clock for
// the comparator to settle, takes the sign from cmp and then decides magnitude
// bits 5 to 0, one a clock. The final code adds the DAC's half unit in the
// sign's direction, so the residual is at most half an LSB. Outside a search,
// load restores a stored code instead.

module trim_search (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       cmp,
  input  logic       load,
  input  logic [6:0] code_in,
  output logic [6:0] trim,
  output logic       half,
  output logic       hyst_en,
  output logic       done
);

  typedef enum logic [1:0] {
    IDLE,
    SETTLE,
    SIGN,
    TRIAL
  } state_t;

  state_t     state;
  logic [2:0] bit_index;
  logic       start_last;
  logic       start_rise;
  logic       hysteresis_off;

  // Every flop resets to zero, which is also the state Verilator starts in.
  // Under d_cosim a reset held from time zero gives no edge, so a one-valued
  // reset would be missed until the first clock.
  assign hyst_en = !hysteresis_off;

  // A held start level runs one search only
  assign start_rise = start && !start_last;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state          <= IDLE;
      bit_index      <= 3'd0;
      start_last     <= 1'b0;
      trim           <= 7'd0;
      half           <= 1'b0;
      hysteresis_off <= 1'b0;
      done           <= 1'b0;
    end else begin
      start_last <= start;

      case (state)
        IDLE: begin
          if (start_rise) begin
            trim           <= 7'd0;
            half           <= 1'b0;
            hysteresis_off <= 1'b1;
            done           <= 1'b0;
            state          <= SETTLE;
          end else if (load) begin
            trim           <= code_in;
            half           <= 1'b1;
            hysteresis_off <= 1'b0;
            done           <= 1'b1;
          end
        end

        SETTLE: state <= SIGN;

        // cmp high means the trip lies below the input, so the DAC must raise it
        SIGN: begin
          trim[6]   <= cmp;
          trim[5]   <= 1'b1;
          bit_index <= 3'd5;
          state     <= TRIAL;
        end

        // Keep the trial bit while the correction is still short
        TRIAL: begin
          if (cmp != trim[6]) trim[bit_index] <= 1'b0;

          if (bit_index == 3'd0) begin
            half           <= 1'b1;
            hysteresis_off <= 1'b0;
            done           <= 1'b1;
            state          <= IDLE;
          end else begin
            trim[bit_index - 3'd1] <= 1'b1;
            bit_index              <= bit_index - 3'd1;
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
