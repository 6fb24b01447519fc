// Kalvar test sequencer

module kalvar_seq #(
  parameter int unsigned TapCycles = 6,
  parameter int unsigned WindowLow = 4,
  parameter int unsigned WindowHigh = 11,
  parameter int unsigned MinHysteresis = 2
) (
  input  logic       clk,
  input  logic       enable,
  input  logic       cmp,
  input  logic       bias_hi,
  output logic       force_en,
  output logic [3:0] tap_sel,
  output logic       scan_out
);

  localparam int unsigned WordBits = 13;
  localparam int unsigned DwellBits = $clog2(TapCycles);

  typedef enum logic [1:0] {
    Sweep,
    Load,
    Shift,
    Done
  } phase_t;

  // release reset on the clock, since enable rises at any time
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge enable) begin
    if (!enable) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  // synchronise the comparator and the bias select
  logic [1:0] cmp_sync;
  logic [1:0] bias_sync;
  logic       cmp_last;
  logic       bias_last;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      cmp_sync  <= 2'b00;
      bias_sync <= 2'b00;
      cmp_last  <= 1'b0;
      bias_last <= 1'b0;
    end else begin
      cmp_sync  <= {cmp_sync[0], cmp};
      bias_sync <= {bias_sync[0], bias_hi};
      cmp_last  <= cmp_sync[1];
      bias_last <= bias_sync[1];
    end
  end

  // judge a tap on the last two samples of its dwell
  logic sample_steady;
  logic judged_cmp;

  assign sample_steady = (cmp_sync[1] == cmp_last) && (bias_sync[1] == bias_last);
  assign judged_cmp = cmp_sync[1];

  // step through the taps, up then down
  phase_t                 phase;
  logic [DwellBits-1:0]   dwell;
  logic [4:0]             step;
  logic [$clog2(WordBits)-1:0] bit_count;
  logic                   last_dwell;
  logic                   going_down;

  assign last_dwell = (dwell == DwellBits'(TapCycles - 1));
  assign going_down = step[4];

  // results of the sweep
  logic [3:0] trip_tap;
  logic       trip_found;
  logic [3:0] release_tap;
  logic       release_found;
  logic       seen_high;
  logic       bias_ok;
  logic       pass;
  logic [WordBits-1:0] word;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      phase         <= Sweep;
      dwell         <= '0;
      step          <= '0;
      bit_count     <= '0;
      force_en      <= 1'b0;
      tap_sel       <= 4'd0;
      trip_tap      <= 4'd0;
      trip_found    <= 1'b0;
      release_tap   <= 4'd0;
      release_found <= 1'b0;
      seen_high     <= 1'b0;
      bias_ok       <= 1'b1;
      word          <= '0;
      scan_out      <= 1'b0;
    end else begin
      case (phase)
        Sweep: begin
          force_en <= 1'b1;
          if (!last_dwell) begin
            dwell <= dwell + 1'b1;
          end else begin
            dwell <= '0;

            // record the tap just judged
            if (!sample_steady || (bias_sync[1] != cmp_sync[1])) bias_ok <= 1'b0;
            if (!going_down && judged_cmp && !trip_found) begin
              trip_tap   <= tap_sel;
              trip_found <= 1'b1;
            end
            if (going_down && judged_cmp) seen_high <= 1'b1;
            if (going_down && !judged_cmp && seen_high && !release_found) begin
              release_tap   <= tap_sel;
              release_found <= 1'b1;
            end

            // move to the next tap
            if (step == 5'd31) begin
              phase    <= Load;
              force_en <= 1'b0;
            end else begin
              step    <= step + 1'b1;
              tap_sel <= step[3:0] == 4'd15 || going_down ? ~(step[3:0] + 1'b1) : step[3:0] + 1'b1;
            end
          end
        end

        Load: begin
          word  <= {1'b1, trip_found, trip_tap, release_found, release_tap, bias_ok, pass};
          phase <= Shift;
        end

        Shift: begin
          scan_out <= word[WordBits-1];
          word     <= {word[WordBits-2:0], 1'b0};
          if (bit_count == ($clog2(WordBits))'(WordBits - 1)) phase <= Done;
          else bit_count <= bit_count + 1'b1;
        end

        default: scan_out <= 1'b0;
      endcase
    end
  end

  // the trip tap must stand for 0 dBm within 2 dB and the release must lie below it
  always_comb begin
    pass = trip_found && release_found && bias_ok
        && (trip_tap >= 4'(WindowLow)) && (trip_tap <= 4'(WindowHigh))
        && ({1'b0, trip_tap} >= {1'b0, release_tap} + 5'(MinHysteresis));
  end

endmodule
