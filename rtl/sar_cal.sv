// Successive-approximation search for the quadrature trim code.
module sar_cal #(
  parameter int N_START  = 16,
  parameter int N_SETTLE = 8
) (
  input  logic       clk,
  input  logic       en,
  input  logic       comp,
  output logic [5:0] code,
  output logic       round,
  output logic       strobe,
  output logic       done
);

  localparam int LONGEST_WAIT = (N_START > N_SETTLE) ? N_START : N_SETTLE;
  localparam int COUNT_WIDTH  = $clog2(LONGEST_WAIT) + 1;
  localparam logic [5:0] MID_CODE = 6'd32;
  localparam logic [5:0] TOP_BIT  = 6'b100000;

  typedef enum logic [2:0] {
    WAITING,
    SETTLING,
    STROBING,
    READING,
    FINISHED,
    HALTED
  } state_t;

  // PARAMETER CHECK
  // The first wait includes the two synchroniser clocks, so N_START below 3 cannot be met.
  if (N_START < 3 || N_SETTLE < 1) begin : bad_parameters
    $error("sar_cal needs N_START of 3 or more and N_SETTLE of 1 or more");
  end

  // ENABLE SYNCHRONISER
  // en low clears everything at once through the asynchronous resets. Its rise is passed through
  // two flops so that the search leaves reset on a clock edge, and those two clocks count toward N_START.
  logic [1:0] enable_sync;
  logic       run;

  always_ff @(posedge clk or negedge en)
    if (!en) enable_sync <= 2'b00;
    else     enable_sync <= {enable_sync[0], 1'b1};

  assign run = enable_sync[1];

  // SEARCH STATE
  state_t                 state;
  logic [COUNT_WIDTH-1:0] count;
  logic [5:0]             trial;    // one-hot bit under test
  logic                   retried;  // first result already rejected
  logic [5:0]             result;

  // comp high means the code is above quadrature, so the bit under test is cleared
  assign result = comp ? (code & ~trial) : code;

  // SEARCH
  // strobe rises on edge S and falls on edge S+1, and comp is read on edge S+2, one whole clock
  // after strobe has fallen. The comparator and its SR latch get about 20 ns to resolve, and the
  // latch holds comp until the next strobe, at least N_SETTLE clocks later.
  always_ff @(posedge clk or negedge run)
    if (!run) begin
      state   <= WAITING;
      count   <= COUNT_WIDTH'(N_START - 3);
      code    <= MID_CODE;
      trial   <= TOP_BIT;
      retried <= 1'b0;
      round   <= 1'b0;
      strobe  <= 1'b0;
      done    <= 1'b0;
    end else begin
      case (state)
        WAITING:
          if (count == '0) begin
            round <= 1'b1;
            count <= COUNT_WIDTH'(N_SETTLE - 1);
            state <= SETTLING;
          end else begin
            count <= count - 1'b1;
          end

        SETTLING:
          if (count == '0) begin
            strobe <= 1'b1;
            state  <= STROBING;
          end else begin
            count <= count - 1'b1;
          end

        STROBING: begin
          strobe <= 1'b0;
          state  <= READING;
        end

        READING:
          if (!trial[0]) begin
            code  <= result | (trial >> 1);
            trial <= trial >> 1;
            count <= COUNT_WIDTH'(N_SETTLE - 1);
            state <= SETTLING;
          end else if (result != 6'd0 && result != 6'd63) begin
            code  <= result;
            round <= 1'b0;
            done  <= 1'b1;
            state <= FINISHED;
          end else if (!retried) begin
            // a rail result means a dead oscillator or an error beyond the trim range, so search once more
            code    <= MID_CODE;
            trial   <= TOP_BIT;
            retried <= 1'b1;
            round   <= 1'b0;
            count   <= COUNT_WIDTH'(N_START - 1);
            state   <= WAITING;
          end else begin
            code  <= result;
            round <= 1'b0;
            state <= HALTED;
          end

        default: ;  // FINISHED and HALTED hold
      endcase
    end

endmodule
