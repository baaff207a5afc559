`timescale 10ns / 10ns

module corvel_sequencer #(
    parameter int ACC_LENGTH = 2048,
    parameter logic [6:0] CAL_ELEMENTS = 7'b1111111,
    parameter logic [2:0] FIRST_ELEMENT = 3'd0,
    parameter int FIRST_WAIT = 64,
    parameter int WAIT = 16
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              cal_start,
    input  logic [2:0]        level,
    output logic              calibrating,
    output logic [2:0]        element,
    output logic              exchange,
    output logic              cal_done,
    output logic              cal_fail,
    output logic [7:0][19:0]  cal_table
);

  localparam int LOG_LENGTH = $clog2(ACC_LENGTH);
  localparam int SUM_WIDTH = 2 * LOG_LENGTH + 4;
  localparam int WIDE = SUM_WIDTH + 16;
  localparam int SHIFT = 2 * LOG_LENGTH - 2 - 14;
  localparam int LONGEST_WAIT = FIRST_WAIT > WAIT ? FIRST_WAIT : WAIT;
  localparam int LONGEST = LONGEST_WAIT > ACC_LENGTH ? LONGEST_WAIT : ACC_LENGTH;
  localparam int COUNT_WIDTH = $clog2(LONGEST + 1);
  localparam bit ANY_ELEMENT = CAL_ELEMENTS != 7'b0;

  typedef enum logic [1:0] {
    IDLE,
    SETTLE,
    ACCUMULATE
  } state_t;

  state_t state;
  logic [COUNT_WIDTH-1:0] count;
  logic start_meta, start_sync;
  logic [LOG_LENGTH:0] weight;
  logic signed [4:0] value;
  logic signed [SUM_WIDTH-1:0] term, sum, sum_next;
  logic signed [WIDE-1:0] scaled;
  logic signed [19:0] estimate;
  logic [2:0] next_element;
  logic [1:0] restarts;

  assign calibrating = state != IDLE;

  // cal_start synchronizer
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      start_meta <= 1'b0;
      start_sync <= 1'b0;
    end else begin
      start_meta <= cal_start;
      start_sync <= start_meta;
    end
  end

  // triangle weight
  assign weight = count < COUNT_WIDTH'(ACC_LENGTH / 2) ?
      (LOG_LENGTH + 1)'(count + 1'b1) : (LOG_LENGTH + 1)'(ACC_LENGTH - 1 - count);
  assign value = $signed({1'b0, level, 1'b0}) - 5'sd7;
  assign term = $signed({1'b0, weight}) * value;
  assign sum_next = exchange ? sum + term : sum - term;

  // scale by 4 / N^2 into 14 fractional bits
  generate
    if (SHIFT > 0) begin : round_down
      assign scaled = ($signed(WIDE'(sum_next)) + (WIDE'(1) <<< (SHIFT - 1))) >>> SHIFT;
    end else begin : scale_up
      assign scaled = $signed(WIDE'(sum_next)) <<< (-SHIFT);
    end
  endgenerate

  assign estimate = scaled > WIDE'(20'sh7ffff) ? 20'sh7ffff :
                    scaled < WIDE'(20'sh80000) ? 20'sh80000 : scaled[19:0];

  always_comb begin
    next_element = 3'd7;
    for (int i = 6; i >= 0; i--)
      if (CAL_ELEMENTS[i] && i > int'(element)) next_element = 3'(i);
  end

  // calibration sequence
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= ANY_ELEMENT ? SETTLE : IDLE;
      count <= COUNT_WIDTH'(FIRST_WAIT);
      element <= FIRST_ELEMENT;
      exchange <= 1'b0;
      sum <= '0;
      cal_done <= !ANY_ELEMENT;
      cal_fail <= 1'b0;
      cal_table <= '0;
      restarts <= '0;
    end else if (start_sync) begin
      state <= ANY_ELEMENT ? SETTLE : IDLE;
      count <= COUNT_WIDTH'(FIRST_WAIT);
      element <= FIRST_ELEMENT;
      exchange <= 1'b0;
      sum <= '0;
      cal_done <= !ANY_ELEMENT;
      cal_fail <= 1'b0;
      cal_table <= '0;
      restarts <= '0;
    end else begin
      case (state)
        SETTLE: begin
          if (count <= 1) begin
            state <= ACCUMULATE;
            count <= '0;
          end else begin
            count <= count - 1'b1;
          end
        end

        ACCUMULATE: begin
          if (level == 3'd0) begin
            // A code of 0 is several wrong decisions at once, and the DAC followed it with an
            // error of about 8 eu, so the pair in progress is discarded and run again.
            if (restarts == 2'd3) begin
              state <= IDLE;
              cal_fail <= 1'b1;
              cal_table <= '0;
            end else begin
              restarts <= restarts + 1'b1;
              sum <= '0;
              exchange <= 1'b0;
              state <= SETTLE;
              count <= COUNT_WIDTH'(WAIT);
            end
          end else if (count != COUNT_WIDTH'(ACC_LENGTH - 2)) begin
            sum <= sum_next;
            count <= count + 1'b1;
          end else if (!exchange) begin
            sum <= sum_next;
            exchange <= 1'b1;
            state <= SETTLE;
            count <= COUNT_WIDTH'(WAIT);
          end else begin
            for (int k = 0; k < 8; k++)
              cal_table[k] <= k > int'(element) ? cal_table[k] + estimate : cal_table[k] - estimate;
            sum <= '0;
            exchange <= 1'b0;
            restarts <= '0;
            element <= next_element;
            count <= COUNT_WIDTH'(WAIT);
            if (next_element == 3'd7) begin
              state <= IDLE;
              cal_done <= 1'b1;
            end else begin
              state <= SETTLE;
            end
          end
        end

        default: ;
      endcase
    end
  end

endmodule
