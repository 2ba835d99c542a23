// FTRIM self-calibration sequencer of TALC, clocked by the carrier.

module talc_calctl #(
  parameter int START = 100,        // bias start-up, in carrier periods
  parameter int FIRST_SETTLE = 24,  // code 0 of each pass, after the test and read direction change
  parameter int SETTLE = 12,
  parameter int SAMPLE = 4,
  parameter int DONE = 40,          // read-out filter at the found code
  parameter int RESUME = 100        // wake-up from power-down, before CALDONE returns
) (
  input  logic       clk,
  input  logic       rstn,
  input  logic       calen,
  input  logic       pd,
  input  logic       comp,
  input  logic [3:0] ftrim,
  output logic [3:0] code,
  output logic       testp,
  output logic       testn,
  output logic       side,
  output logic       fast,
  output logic       sample,
  output logic       strobe,
  output logic       caldone
);

  function automatic int longer(input int first, input int second);
    return first > second ? first : second;
  endfunction

  localparam int LONGEST = longer(longer(longer(START, RESUME), longer(FIRST_SETTLE, SETTLE)),
                                  longer(SAMPLE, DONE));
  localparam int COUNT_WIDTH = $clog2(LONGEST);

  typedef enum logic [1:0] {IDLE, WAKE, SCAN, LOAD} phase_t;

  phase_t                 phase;
  logic [COUNT_WIDTH-1:0] count;
  logic [3:0]             trim;   // code on the core while CALEN is high
  logic [3:0]             best;
  logic                   testp_q, testn_q, side_q, fast_q, sample_q, strobe_q, caldone_q;
  logic                   asleep, slept;

  logic first_step, last_code, take;

  assign first_step = !side_q && trim == 4'd0;
  assign last_code = trim == 4'd15;

  // COMP is valid from about 1 us after the strobe rises, half a period before the edge that
  // takes it, so it needs no synchroniser.
  assign take = first_step || comp;

  // POWER-DOWN FLAG
  // The clock stops low in power-down, so PD sets the flag without it. Reset sets it too, which
  // makes the first edge after reset restart a sequence that has not begun.
  assign asleep = pd || !rstn;

  always_ff @(posedge clk or posedge asleep) begin
    if (asleep)
      slept <= 1'b1;
    else
      slept <= 1'b0;
  end

  // SEQUENCER
  always_ff @(posedge clk or negedge rstn) begin
    if (!rstn) begin
      phase     <= WAKE;
      count     <= COUNT_WIDTH'(START - 1);
      trim      <= 4'd0;
      best      <= 4'd0;
      testp_q   <= 1'b0;
      testn_q   <= 1'b0;
      side_q    <= 1'b0;
      fast_q    <= 1'b0;
      sample_q  <= 1'b0;
      strobe_q  <= 1'b0;
      caldone_q <= 1'b0;
    end else if (!calen || slept) begin
      // After a power-down a finished scan keeps its code and waits for the chain to wake, while
      // a scan under way starts again, as one does whenever CALEN rises.
      if (calen && (phase == LOAD || phase == IDLE)) begin
        phase <= LOAD;
        count <= COUNT_WIDTH'(RESUME - 1);
      end else begin
        phase <= WAKE;
        count <= COUNT_WIDTH'(START - 1);
      end
      testp_q   <= 1'b0;
      testn_q   <= 1'b0;
      side_q    <= 1'b0;
      fast_q    <= 1'b0;
      sample_q  <= 1'b0;
      strobe_q  <= 1'b0;
      caldone_q <= 1'b0;
    end else begin
      case (phase)
        WAKE:
          if (count != 0) begin
            count <= count - 1'b1;
          end else begin
            phase   <= SCAN;
            trim    <= 4'd0;
            testp_q <= 1'b1;
            fast_q  <= 1'b1;
            count   <= COUNT_WIDTH'(FIRST_SETTLE - 1);
          end

        SCAN:
          if (count != 0) begin
            count <= count - 1'b1;
          end else if (!strobe_q && !sample_q) begin
            strobe_q <= 1'b1;
          end else if (strobe_q && take) begin
            strobe_q <= 1'b0;
            sample_q <= 1'b1;
            best     <= trim;
            count    <= COUNT_WIDTH'(SAMPLE - 1);
          end else begin
            strobe_q <= 1'b0;
            sample_q <= 1'b0;

            // next code, next pass or load
            if (!last_code) begin
              trim  <= trim + 1'b1;
              count <= COUNT_WIDTH'(SETTLE - 1);
            end else if (!side_q) begin
              trim    <= 4'd0;
              testp_q <= 1'b0;
              testn_q <= 1'b1;
              side_q  <= 1'b1;
              count   <= COUNT_WIDTH'(FIRST_SETTLE - 1);
            end else begin
              phase   <= LOAD;
              trim    <= best;
              testn_q <= 1'b0;
              side_q  <= 1'b0;
              fast_q  <= 1'b0;
              count   <= COUNT_WIDTH'(DONE - 1);
            end
          end

        LOAD:
          if (count != 0) begin
            count <= count - 1'b1;
          end else begin
            phase     <= IDLE;
            caldone_q <= 1'b1;
          end

        default: ;
      endcase
    end
  end

  // OUTPUTS
  // CALEN and the power-down flag also gate the registered lines, so they drop as soon as either
  // acts rather than at the next carrier edge, which never comes in power-down.
  logic active;
  assign active  = calen & !slept;

  assign code    = calen ? trim : ftrim;
  assign testp   = active & testp_q;
  assign testn   = active & testn_q;
  assign side    = active & side_q;
  assign fast    = active & fast_q;
  assign sample  = active & sample_q;
  assign strobe  = active & strobe_q;
  assign caldone = active & caldone_q;

endmodule
